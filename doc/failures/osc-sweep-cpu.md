# Oscillator sweep CPU

## What failed

The clean-clone run at 5a30d01 on two cores spent 25 CPU-minutes on the oscillator benches against the budget line of 12 for `osc`. `osc` took 250 to 300 CPU-s a corner, and `osc_steps` took 694 CPU-s for its 64 decks at the fast-and-hot crossing, about 10.8 s a deck. Three changes that would have shortened the decks were tried and dropped, because each moved the frequencies or could not give a settled point.

## What we tried

- **Several bands in one transient.** One deck ran bands 0 to 3 of hr = 11, and another bands 0, 1, 14 and 15 of hr = 00, at the fast-and-hot crossing. The band bits stepped between segments on piecewise-linear sources, with the window ends run down in one band and up in the next, so that only the bits or only vctrl moved at a time. After vctrl steps the ring settled within 0.03% in 0.3 ns, as in the bench. After a band step it did not settle: the frequency still drifted by 0.4 to 0.6% after 1.1 ns, and by 5.8% after 1.3 ns where all four bits changed (band 1 to band 14). A settled point after a band step would need about 2 ns, longer than a fresh deck's 0.95 ns, so one operating point a band stays.
- **A 3 ps largest step.** Against 2 ps at the crossing, band 15 at hr = 00 moved by -0.013% and -0.026% and took 29% less CPU. Band 0 at hr = 11, the fastest band with 45 steps a period at 3 ps, moved by -0.11% at 0.40 V and -0.22% at 0.15 V, beyond the 0.1% that a bench change may move a frequency. The step stays at 2 ps.
- **Shorter settling.** Recorded periods after each step show how far the bench's settling leaves the ring from its final frequency. In band 0 at hr = 11 it is within 0.05% 0.37 ns after the release of `start` and 0.14 ns after the vctrl step. In band 15 at hr = 00 it is 0.11% low 0.8 ns after the release and 0.08% low 0.4 ns after the step, because vbh and the segment buses still move. A settling time short enough to save CPU moves the slow bands by about 0.1%, so the bench keeps 0.95 and 0.5 ns.

## Fix

Two changes were kept, and neither moves a point beyond the spread of repeated runs:

- Each start goes straight to source stepping. At 125 C, 19 of the first 42 decks reached source stepping only after direct Newton, dynamic gmin stepping and true gmin stepping had failed (2000 to 2200 iterations in the operating point of band 0 at hr = 11 and band 9 at hr = 10, 4.3 CPU-s each). Source stepping alone took 73 to 75 iterations (0.15 to 0.21 CPU-s) in each of four decks, and every node voltage agreed with the default path within 0.1 uV.
- A sweep runs band 15 of each step first on the wide segments and sizes the other bands' segments to its measured period with 25% margin. The bench checks that each measured period ends inside its segment.

## Runs

Scratch decks at the fast-and-hot crossing written by the bench procedures (bands 0 to 3 at hr = 11 and bands 0, 1, 14 and 15 at hr = 00 in one transient each, with every `clk` crossing recorded), the bench's own decks of band 15 at hr = 00 and band 0 at hr = 11 at 2 and 3 ps, and operating-point decks of four bands with and without `noopiter gminsteps=0`, one core, schematic.
