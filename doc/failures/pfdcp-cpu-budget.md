# Detector-and-pump bench over its CPU budget

## What failed

The plan gives the `pfdcp` bench 15 CPU-minutes over the three corners. The clean-clone CI run printed 335 and 298 s at typical and slow_hot, which left 267 s for fast_cold. There each seed deck cost 17 to 19 s, so that corner would have needed about 450 s had its operating point not failed first.

## Cause

Each seed deck ran 2.5 reference periods. The first reference edge came 0.5 ns in, and its cycle is cut off at time zero, so only the two later cycles were measured. Nearly every time point falls at a clock edge. In seed 6's first deck at fast_cold there are about 165 points at each rising edge and 65 at each falling edge, against 6 in each quiet 0.25 ns, so the unmeasured first cycle cost a third of the deck. The operating point by gmin stepping added about 1.5 s a deck.

## Fix

The first reference edge is placed half a period in, so the first whole cycle starts at time zero and a run ends after two cycles (6.8 ns instead of 8.9 ns). With the starting guess from the note on the operating point at fast_cold, seed 6's first deck at fast_cold takes 8.5 s of CPU instead of 13.7 s.

The figures now come from the second cycle instead of the third. Against the bench before the change, no seed's static phase error at typical moved by more than 0.03 ps, and no spur by more than 0.61 dB. The second estimate now comes from the first cycle after the operating point. It lies up to 0.82 ps from the figure at the corners, 1.31 ps at typical with doubled wire loads and 1.38 ps at slow and cold, which is still inside the bench's 2 ps limit.

Ring points that cannot run slower than one already measured (no higher band and no higher vctrl) stop 15% and 50 ps after that run's seventh rising edge of `clk` instead of at 2.6 ns, which saves about 15 s at fast_cold. A point whose own edge comes too late is run again at full length. With the stop set to half that edge time, a run at typical made four such reruns and gave the same figures.

The bench now takes 225, 184 and 268 s at typical, slow_hot and fast_cold (678 s in all).

We kept the tolerances. With `reltol=3e-4` the same deck took 7.1 s and moved the skew by 0.05 ps, but `reltol=1e-4` is the setting that has run every seed without a stop on a tiny time step.

## Runs

Seed 6's first deck at fast_cold by hand with the old and new timing, at a 40 ps largest step and against a 1 ps step. The `pfdcp` bench at typical before and after the change, and after it at slow_hot, fast_cold and the two crossings (doc/pump.md). The bench at typical once more with the shortened ring stop set to half the edge time, to check the rerun.
