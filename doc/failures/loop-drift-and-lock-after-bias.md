# Loop drift at slow_hot and lock count at fast_cold after the matched bias and the coarse step

## What failed

The clean-clone `.ci/run` at d6d3907 (two cores, and a second one on six cores) ran the loop bench with the vdd/R bias, the degenerated pump mirrors, the coarse header step and the three-count calibration. Two rows that were met before missed:

- `loop_drift` at slow_hot: the half sum of the two ten-cycle transistor runs drifted by 9.07 ps a cycle (at most 0.5), while the 9 ns oscillator point at the same preset gave 4.7994 GHz, 0.0125% from target, which accounts for 0.4 ps a cycle.
- `lock_corners` at fast_cold: the 599 ns settling run ended with 9 locked cycles (at least 30), with a static error of -3.6 ps.

Typical met both (62 locked cycles, drift 0.047 ps a cycle), and slow_hot locked 76 cycles.

## Cause of the drift

The operating point of the transistor pair at slow_hot left the detector's DN flip-flop set. fb came out of the divider's operating point high, and the solver settled the DN flip-flop in its captured state, so the pump ran from t = 0 until the first reference edge at 2.7 ns. In a scratch rerun of the +50 ps transistor deck with more nodes saved, vctrl rose from its preset of 0.3018 V to 0.428 V by 3 ns and then decayed through the filter, which ran the oscillator down to 4.63 GHz and back over the ten cycles. The settling run and the other corners had started with both flip-flops clear. Nothing in the new bias caused it, but the new operating point of the whole deck landed the latch in the other state.

## Fix of the drift

Both loop decks now hold the detector's clearb low during the operating point (`.ic v(xtop.xpfd.clearb)=0` in the pair, `.ic v(xpfd.clearb)=0` in the settling run), so the flip-flops start cleared and consistent with either level of ref and fb, and clearb is released to its driver at t = 0. The scratch rerun then started with up and dn low and vctrl within 0.3 mV of its preset over the first reference cycle. The settling runs gave the same figures as before at every corner (62, 76 and 9 locked cycles), because their detectors had already started clear.

## Cause of the lock count at fast_cold

The settling run at fast_cold follows the model's response to the same step in shape but with a larger tail. Taking the run's last error (-3.4 ps) as its static error, the error swings back to +1.8 ps at 360 ns and returns over the next 200 ns, where the model (Icp 43.79 uA, Kvco -1.267 GHz/V, R and C at 0.8) swings back to +1.26 ps at 359 ns and is within 0.5 ps by 465 ns. The run's length follows the model (465 ns plus 40 cycles), so at its end the error still moves 0.53 ps over 16 cycles against the lock count's 0.5, and only 9 cycles count. The analog nodes of the bias, pump and amplifier stay within 0.3 mV over the last 250 ns (scratch run with every node saved), so the tail is the loop's own response and not a drifting bias. The three-count calibration sets the loop gain to 0.740 of its design value at fast_cold, against 0.864 at typical and 1.012 at slow_hot, and the low gain lengthens the tail.

## Fix of the lock count

The same fast_cold settling deck was first run again by hand with the pump at codes 5 and 6 in place of the rule's code 4, everything else equal. Code 5 counted 31 locked cycles (static error -3.79 ps) and code 6 counted 87 (-3.86 ps), with the error within 0.5 ps of its end value from 321 ns on at code 6. The three counts there (2050, 2000 and 1908 at kv = 10, 00 and 01) put the lock point at the end of the counted span, where the parabola is least certain.

Two changes were then made, following the failure note "Loop gain after the three-count calibration at fast_cold":

- The gain calibration takes the ring's slope after a second Newton step on the parabola, in `rtl/gain_cal.sv` and the model's calibration module together (the Control logic note's Gain calibration section). On the band 8 counts above it picks code 6 in place of 4. Typical and slow_hot keep codes 1 and 6.
- The benches searched the bands with vctrl at 0.275 V at every corner, while the logic searches at vmid, which the bias string sets at 0.275 V times vdd / 0.7. The model, loop and pfdcp benches now search at that vmid (0.2888 V at fast_cold, 0.2613 V at slow_hot). At fast_cold they then keep band 7, as the logic does, and not band 8.

With both changes the loop bench keeps band 7 at fast_cold, where both rules pick code 0. The figures below are from `signoff sim signoff/altone.toml loop` at commit 3f390eb (scratch runs `calrule/loop_*`, schematic), against the runs with the held clearb above (`loopfix_*`).

A cell with two values gives the run before and the run now, and a single value is the same in both.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| band | 6 | 3 | 8 / 7 |
| counts at kv = 10, 00, 01 | 2122, 2068, 1996 | 2096, 2070, 2037 | 2050, 2000, 1908 / 2141, 2088, 1993 |
| cal_slope_counts | 137.43 / 136.95 | 69.44 / 68.66 | 85.21 / 188.08 |
| icp code, Icp (uA) | 1, 19.30 | 6, 35.93 | 4, 43.79 / 0, 18.66 |
| Kvco at the lock point (GHz/V) | -2.685 | -1.409 | -1.267 / -3.700 |
| lock voltage (V) | 0.2952 | 0.3022 | 0.2319 / 0.3265 |
| loop_gain_ratio | 0.864 | 1.012 / 1.013 | 0.740 / 0.921 |
| model settling, run length (ns) | 444.3, 578.6 | 617.8, 752.1 / 617.7, 752.0 | 465.1, 599.4 / 283.8, 418.1 |
| locked_cycles (at least 30) | 62 | 76 | 9 / 32 |
| static phase error (ps) | -3.09 | -10.18 | -3.63 / +1.12 |
| drift (ps a cycle, at most 0.5) | 0.0487 | 0.0082 / 0.0102 | 0.0874 / 0.0552 |
| cpu_s | 2663.4 / 2208.7 | 2752.0 / 2330.1 | 2568.9 / 1984.0 |

Typical changed only in the printed slope and CPU. `lock_corners` is met at every corner and has left `signoff/pending`. The margin at fast_cold is 2 cycles. A part whose band search lands on band 8 at fast_cold (one fb_clk edge of error on each reading can do it) now runs at code 6, and the hand-run settling deck at code 6 cut at its own run length (417 ns) counted 32 locked cycles (failure note "Loop gain after the three-count calibration at fast_cold", section Settling at fast_cold by code). No loop bench run covers band 8 at fast_cold now.

## Runs

- `.ci/run` on clean clones at d6d3907: `taskset -c 0,1` and `taskset -c 2-7`, loop bench at every corner.
- Scratch reruns of that run's +50 ps transistor deck at slow_hot (12 ns, and 5 ns with up, dn, vcp and dump saved) with and without the held clearb, and of its fast_cold settling run with every node saved at 1 ns and with the detector outputs saved from 380 ns.
- `signoff sim signoff/altone.toml loop` at each corner with the held clearb (scratch runs `loopfix_typical`, `loopfix_slow_hot`, `loopfix_fast_cold`).
- The settling deck of `loopfix_fast_cold` run by hand with the pump's code bits tied to 5 and to 6 (scratch runs `settle_code5`, `settle_code6`).
- `signoff sim signoff/altone.toml loop` at typical, slow_hot and fast_cold at 3f390eb, one core each (scratch runs `calrule/loop_typical`, `calrule/loop_slow_hot`, `calrule/loop_fast_cold`).
