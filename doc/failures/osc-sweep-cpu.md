# Oscillator sweep CPU

## What failed

The clean-clone runs at d9cb287 (two cores) and 5a30d01 (eight cores) spent 25.1 and 25.3 CPU-minutes on the oscillator benches against the budget line of 12 for `osc`. In the run at 5a30d01 `osc` took 250 to 303 CPU-s a corner, and `osc_steps` took 694 CPU-s for its 64 decks at the fast-and-hot crossing, about 10.8 s a deck. Four changes were tried and dropped, because they moved the frequencies, could not give a settled point or failed at -40 C.

## What we tried

- **Several bands in one transient.** One deck ran bands 0 to 3 of hr = 11, and another bands 0, 1, 14 and 15 of hr = 00, at the fast-and-hot crossing. The band bits stepped between segments on piecewise-linear sources, with the window ends run down in one band and up in the next, so that only the bits or only vctrl moved at a time. After vctrl steps the ring settled within 0.03% in 0.3 ns, as in the bench. After a band step it did not settle: the frequency still drifted by 0.4 to 0.6% after 1.1 ns, and by 5.8% after 1.3 ns where all four bits changed (band 1 to band 14). A settled point after a band step would need about 2 ns, longer than a fresh deck's 0.95 ns, so one operating point a band stays.
- **A 3 ps largest step.** Against 2 ps at the crossing, band 15 at hr = 00 moved by -0.013% and -0.026% and took 29% less CPU. Band 0 at hr = 11, the fastest band with 45 steps a period at 3 ps, moved by -0.11% at 0.40 V and -0.22% at 0.15 V, so the step stays at 2 ps.
- **Shorter settling.** Recorded periods after each step show how far the bench's settling leaves the ring from its final frequency. In band 0 at hr = 11 it is within 0.05% 0.37 ns after the release of `start` and 0.14 ns after the vctrl step. In band 15 at hr = 00 it is 0.11% low 0.8 ns after the release and 0.08% low 0.4 ns after the step, because vbh and the segment buses still move. A settling time short enough to save CPU moves the slow bands by about 0.1%, so the bench keeps 0.95 and 0.5 ns.
- **Source stepping from every start.** At 125 C, 40 of the 64 decks reached source stepping only after direct Newton, dynamic gmin stepping and true gmin stepping had failed (2000 to 2200 iterations in the operating point of band 0 at hr = 11 and band 9 at hr = 10, about 4 CPU-s each). With `noopiter gminsteps=0` source stepping alone took 73 to 75 iterations in each of four decks, and every node voltage agreed with the default path within 0.1 uV. At fast_cold (-40 C), however, source stepping alone failed in the transient's operating point of 10 of the 16 nominal bands from the first guess, although it converged in a plain `.op` of the same deck, while dynamic gmin stepping converges there in every band.

## Fix

- Band 15 of each step runs first with the usual starts. If its operating point needed source stepping, the step's other bands start with source stepping alone and fall back to the usual starts. At the fast-and-hot crossing this applies to hr = 01, 10 and 11, whose bands all or mostly needed source stepping, and not to hr = 00, where dynamic gmin stepping converged in every band.
- The same first decks give the segment lengths of their step. The other bands' segments last 1.5 periods of band 15 at 0.40 V with 25% margin, scaled by the table's band shape, instead of the slowest case of any corner. The bench stops if a measured period ends after its segment.

## Runs

Scratch decks at the fast-and-hot crossing written by the bench procedures (bands 0 to 3 at hr = 11 and bands 0, 1, 14 and 15 at hr = 00 in one transient each, with every `clk` crossing recorded), the bench's own decks of band 15 at hr = 00 and band 0 at hr = 11 at 2 and 3 ps, operating-point decks of four bands with and without `noopiter gminsteps=0`, transient operating points of four fast_cold bands with each start, and `osc` at fast_cold with source stepping from every start (scratch `signoff sim` at a82019d), one core, schematic.
