# Loop drift at slow_hot and lock count at fast_cold after the matched bias and the coarse step

## What failed

The clean-clone `.ci/run` at d6d3907 (two cores, and a second one on six cores) ran the loop bench with the vdd/R bias, the degenerated pump mirrors, the coarse header step and the three-count calibration. Two rows that were met before missed:

- `loop_drift` at slow_hot: the half sum of the two ten-cycle transistor runs drifted by 9.07 ps a cycle (at most 0.5), while the 9 ns oscillator point at the same preset gave 4.7994 GHz, 0.0125% from target, which accounts for 0.4 ps a cycle.
- `lock_corners` at fast_cold: the 599 ns settling run ended with 9 locked cycles (at least 30), with a static error of -3.6 ps.

Typical met both (62 locked cycles, drift 0.047 ps a cycle), and slow_hot locked 76 cycles.

## Cause of the drift

The operating point of the transistor pair at slow_hot left the detector's DN flip-flop set. fb came out of the divider's operating point high, and the solver settled the DN flip-flop in its captured state, so the pump ran from t = 0 until the first reference edge at 2.7 ns. In a scratch rerun of the lead deck with more nodes saved, vctrl rose from its preset of 0.3018 V to 0.428 V by 3 ns and then decayed through the filter, which ran the oscillator down to 4.63 GHz and back over the ten cycles. The settling run and the other corners had started with both flip-flops clear. Nothing in the new bias caused it, but the new operating point of the whole deck landed the latch in the other state.

## Fix of the drift

Both loop decks now hold the detector's clearb low during the operating point (`.ic v(xtop.xpfd.clearb)=0` in the pair, `.ic v(xpfd.clearb)=0` in the settling run), so the flip-flops start cleared and consistent with either level of ref and fb, and clearb is released to its driver at t = 0. The scratch rerun then started with up and dn low and vctrl within 0.3 mV of its preset over the first reference cycle. The settling runs gave the same figures as before at every corner (62, 76 and 9 locked cycles), because their detectors had already started clear.

## Cause of the lock count at fast_cold

The settling run at fast_cold follows the model's response to the same step in shape but with a larger tail. Taking the run's last error (-3.4 ps) as its static error, the error swings back to +1.8 ps at 360 ns and returns over the next 200 ns, where the model (Icp 43.79 uA, Kvco -1.267 GHz/V, R and C at 0.8) swings back to +1.26 ps at 359 ns and is within 0.5 ps by 465 ns. The run's length follows the model (465 ns plus 40 cycles), so at its end the error still moves 0.53 ps over 16 cycles against the lock count's 0.5, and only 9 cycles count. The analog nodes of the bias, pump and amplifier stay within 0.3 mV over the last 250 ns (scratch run with every node saved), so the tail is the loop's own response and not a drifting bias. The three-count calibration sets the loop gain to 0.740 of its design value at fast_cold, against 0.864 at typical and 1.012 at slow_hot, and the low gain lengthens the tail.

## Fix of the lock count

Not made. `lock_corners` stands in `signoff/pending`. The same fast_cold settling deck was run again by hand with the pump at codes 5 and 6 in place of the rule's code 4, everything else equal. Code 5 counted 31 locked cycles (static error -3.79 ps) and code 6 counted 87 (-3.86 ps), with the error within 0.5 ps of its end value from 321 ns on at code 6. A calibration rule that holds the loop gain nearer its design value at fast_cold would therefore mend the row; the three counts there (2050, 2000 and 1908 at kv = 10, 00 and 01) put the lock point at the end of the counted span, where the parabola is least certain.

## Runs

- `.ci/run` on clean clones at d6d3907: `taskset -c 0,1` and `taskset -c 2-7`, loop bench at every corner.
- Scratch reruns of that run's lead deck at slow_hot (12 ns, and 5 ns with up, dn, vcp and dump saved) with and without the held clearb, and of its fast_cold settling run with every node saved at 1 ns and with the detector outputs saved from 380 ns.
- `signoff sim signoff/altone.toml loop` at each corner with the held clearb (scratch runs `loopfix_typical`, `loopfix_slow_hot`, `loopfix_fast_cold`).
- The settling deck of `loopfix_fast_cold` run by hand with the pump's code bits tied to 5 and to 6 (scratch runs `settle_code5`, `settle_code6`).
