# Loop drift at slow_hot and lock count at fast_cold after the matched bias and the coarse step

## What failed

The clean-clone `.ci/run` at d6d3907 (two cores, and a second one on six cores) ran the loop bench with the vdd/R bias, the degenerated pump mirrors, the coarse header step and the three-count calibration. Two rows that were met before missed:

- `loop_drift` at slow_hot: the half sum of the two ten-cycle transistor runs drifted by 9.07 ps a cycle (at most 0.5), while the 9 ns oscillator point at the same preset gave 4.7994 GHz, 0.0125% from target, which accounts for 0.4 ps a cycle.
- `lock_corners` at fast_cold: the 599 ns settling run ended with 9 locked cycles (at least 30), with a static error of -3.6 ps.

Typical met both (62 locked cycles, drift 0.047 ps a cycle), and slow_hot locked 76 cycles. At fast_cold the settling run's error reaches about -1 ps by 350 ns and then creeps to -3.6 ps by 600 ns, about 0.033 ps a cycle, just above the 0.5 ps over 16 cycles that a locked cycle allows. The settling run at slow_hot has no such creep, so its miss lies in the transistor pair alone.

## Cause

Not established. A drift of 9 ps a cycle is a frequency error of about 0.27%, so the whole-loop decks run the oscillator away from the 9 ns point that set their preset. Both decks take vbh from the bias with the same 1 Gohm shunt and start vctrl at the same preset (0.30177 V at slow_hot), so the difference lies in what the whole loop adds: the pump at code 6 with its degenerated mirrors, the amplifier, the filter and the divider. The shunts on the coarse step's new gate-bus nodes also pull vbh by about 1.3 mV behind the 500 kohm filter in every deck (`vbh_shunt_in_decks` in `signoff/pending`), which the next runs should rule out.

## Fix

Not made yet. The next step is to record vctrl, vbh, the pump's dump and the ring current over the pair and the settling run at slow_hot and fast_cold and compare them with the 9 ns point and the settling run of 8281d9e.

## Runs

`.ci/run` on clean clones at d6d3907: `taskset -c 0,1` and `taskset -c 2-7`, loop bench at every corner.
