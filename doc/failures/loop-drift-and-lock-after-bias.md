# Loop drift at slow_hot and lock count at fast_cold after the matched bias and the coarse step

## What failed

The clean-clone `.ci/run` at d6d3907 (two cores, and a second one on six cores) ran the loop bench with the vdd/R bias, the degenerated pump mirrors, the coarse header step and the three-count calibration. Two rows that were met before missed:

- `loop_drift` at slow_hot: the half sum of the two ten-cycle transistor runs drifted by 9.07 ps a cycle (at most 0.5), while the 9 ns oscillator point at the same preset gave 4.7994 GHz, 0.0125% from target, which accounts for 0.4 ps a cycle.
- `lock_corners` at fast_cold: the 599 ns settling run ended with 9 locked cycles (at least 30), with a static error of -3.6 ps.

Typical met both (62 locked cycles, drift 0.047 ps a cycle), and slow_hot locked 76 cycles.

## Cause

Not established. A drift of 9 ps a cycle is a frequency error of about 0.27%, so the whole-loop decks run the oscillator faster or slower than the 9 ns point that set their preset. The 9 ns point and the calibration decks hold vbh at the operating point, while the whole-loop and settling decks let the bias drive vbh through its 500 kohm filter, and every deck carries `rshunt=1e9`. The coarse step's gate passes hang new nodes on vbh, and the shunts at those nodes pull vbh down by about 1.3 mV behind the filter (`vbh_shunt_in_decks` in `signoff/pending`), a 0.7% frequency shift at typical. A vbh that differs between the decks, or that still moves with the filter's 10 us constant during the runs, would give both misses.

## Fix

Not made yet. The next step is to compare vbh and the ring current at the start and end of the pair and the settling run against the 9 ns point, then hold the header's gate buses without the shunt's load (a smaller shunt, or a lower filter resistance) and rerun the loop bench at slow_hot and fast_cold.

## Runs

`.ci/run` on clean clones at d6d3907: `taskset -c 0,1` and `taskset -c 2-7`, loop bench at every corner.
