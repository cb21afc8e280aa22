# Oscillator operating point at -40 C

## What failed

At slow and cold (ss, 0.665 V, -40 C, R and C at 1.2) the oscillator sweep stopped in the operating point with "Timestep too small" on the band bit b0. The same happened at fast transistors with R and C at 1.2 (ff, 0.735 V, -40 C). Warmer cases and R and C at 0.8 converged.

## Cause

With `start` high the ring holds a static state in which the start devices fight the stage 0 inverters, and the header current must flow through these fights. Newton from the bench's `.ic` of the start state, or from no hint at all, runs into singular matrices on the internal drain and thermal nodes of the BSIM-CMG devices (`nload*#di`, `nload*#t`, `nstart_dn#t`) and then into NaN. The load devices have drain, source and bulk on one net, and the start devices sit at a drain-source voltage near zero, which leaves these internal nodes nearly without conductance. Gmin stepping, source stepping and the transient operating point all failed in turn.

## What we tried

Each variant ran the operating point of all 16 bands at the seven cases (three corners and four crossings) with the band bits on kit inverters.

| Variant | Cases that failed |
|---|---|
| `.ic` of the start state (the first bench) | slow and cold, band 15 and others |
| no hint | slow and cold, fast with R and C at 1.2, fast_cold |
| `.nodeset` of the start state | slow and cold, fast with R and C at 1.2 |
| `.nodeset` with the measured levels (0.28 and 0.33 V) | slow and cold, fast_cold, fast with R and C at 1.2 |
| `.nodeset`, 1 Gohm shunt on every node, KLU | one band at slow and cold |
| the same with `itl1=1000` and 50 gmin steps | slow and cold, fast_cold, fast with R and C at 1.2 |
| `optran` (transient operating point) | none, but vbh ended at vdd, which is no operating point |
| vbh from a source set to the bias block's operating point | typical |

## Fix

The bench starts Newton from a `.nodeset` of the start state with `rshunt=1e9` and the KLU solver, in one deck for each band so that no band starts from the previous band's solution. The shunt draws below 1 nA from any node. At slow and cold band 8 still failed, and converged from a second guess with the high nodes at 0.3 V instead of 0.35 V. The bench retries a failed operating point once from that guess and prints the count as `op_retries` (1 at slow and cold, 0 elsewhere).

The condition is eased but not cured, and which band fails moves with small changes of the guess. A start state without a fight (for example a return path that `start` opens) would remove the cause and is still to be tried.

## Runs

Operating-point decks of the ring, load banks, buffer and bias over 16 bands at the seven cases, schematic, for each variant in the table. The full sweep of `benches/osc.tcl` at the crossings is reported in the oscillator notes.
