# Oscillator operating point at -40 C

## What failed

At slow and cold (ss, 0.665 V, -40 C, R and C at 1.2) the oscillator sweep stopped in the operating point with "Timestep too small" on the band bit b0. The same happened at fast transistors with R and C at 1.2 (ff, 0.735 V, -40 C). Warmer cases and R and C at 0.8 converged. After the pump, amplifier and mid-rail changes, band 10 at slow and cold failed from both node guesses of the bench, so the crossing had no figure.

## Cause

At -40 C direct Newton and both kinds of gmin stepping fail in every band, and the operating point is found only by source stepping. The last iterations before a failure hold NaN on every node. The singular nodes that ngspice names are mostly the internal drain nodes (`#di`) of load devices and ring devices that are off. At -40 C such a node is held only by subthreshold conduction, and the 1 Gohm shunt of `rshunt` does not reach the internal nodes of the OSDI devices, so a Newton step there can be arbitrarily large. Which bands fail moves with the node guess and the solver.

With the load banks replaced by plain capacitors, all 16 bands converged at slow and cold, fast_cold, fast with R and C at 1.2 and typical. The switched loads are therefore the trigger, and the fight between the start devices and stage 0 is not.

## What we tried

Each variant ran the operating point of all 16 bands at the seven cases (three corners and four crossings), with the band bits on kit inverters, unless the table says otherwise. In these operating-point decks a failure cost 40 to 60 s of CPU, because ngspice also tries the transient operating point. In the bench's transient decks it costs 3 to 5 s.

| Variant | Bands that failed |
|---|---|
| `.ic` of the start state (the first bench) | slow and cold, band 15 and others |
| no hint | slow and cold, fast with R and C at 1.2, fast_cold |
| `.nodeset` of the start state | slow and cold, fast with R and C at 1.2 |
| `.nodeset`, 1 Gohm shunt on every node, KLU (the bench) | 1 of 112 (slow and cold, band 10), and it also fails from 0.3 V |
| the same with the sparse solver | 9 of the first 63, 8 of them at typical |
| the same with a 10 Mohm shunt | 12 of 112, two at typical |
| the same with the bias block's nets added to the guess (typical values) | 16 of the first 53 |
| the same with every net guessed from the converged band 9 | band 10 at slow and cold still fails |
| `gshunt=1e-9`, `gmin=1e-10`, `srcsteps=50` or 200, `itl1=300` | band 10 at slow and cold, or the case tried, still fails |
| transient operating point (`optran`) with 1 ns steps to 2 to 3 us | fails on a small step, or ends before vbh settles |
| stage 0 tri-stated by `start` so that the start devices meet no opposition | 21 of the 44 run at -40 C, because vv then rises to vdd and the header leaves saturation |
| the same with a 24-fin NMOS on `start` that sinks the header current from vv | 1 of 112 (fast with R and C at 1.2, band 8), which converges with the sparse solver |

A start state without the fight therefore brought no gain, and it would have added a third device to the stage 0 stacks and a static sink to the ring. The ring is kept as it was.

## Fix

The bench keeps the `.nodeset` of the start state with `rshunt=1e9` and KLU. A band whose operating point fails is run again from the guess with the high nodes at 0.3 V, and then from 0.35 V with the default sparse solver, which converges band 10 at slow and cold. The bench counts these reruns in `op_retries`. Later builds added a start from 0.4 V and one from 0.3 V with the sparse solver, and the bench stops if all five fail.

This eases the condition but does not cure it. A load that leaves no device fully off at DC, or a simulator that shunts internal nodes, would remove the cause.

## Runs

Operating-point decks of the `vco` level, the bias block and the kit drivers over 16 bands at the seven cases, schematic, for each variant in the table. The full sweep of `benches/osc.tcl` at the seven cases is reported in the oscillator notes.
