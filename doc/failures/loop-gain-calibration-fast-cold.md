# Loop gain after the three-count calibration at fast_cold

## What failed

In the clean-clone CI run at d6d3907 the loop bench at fast_cold kept band 8, the gain calibration picked code 4 (43.79 uA), and the loop gain Icp R1 Kvco / N came to 0.740 of its design value. The architecture's Loop section holds it within 0.75 to 1.33. The settling run then counted 9 locked cycles against the 30 of `lock_corners`, because the error's back-swing after the undershoot (+2.0 ps against +1.3 ps in the model) still moved about 0.5 ps over 16 cycles when the run ended. Typical (code 1, 0.864) and slow_hot (code 6, 1.012) lie inside the range.

## Counts and the ring near lock

The counts are computed from the CI run's ring points as floor(f / 4 x 512 / 300 MHz). The lock point x is in steps of half the calibration span from vmid, and slopes are in counts over the full span. The ring's slope at the lock voltage is given twice. The first value is the bench's least-squares parabola through its five points of the band (`kvco_ghz_per_v`). The second is a local fit within 10 mV of the lock voltage, using 13 scratch ring points at fast_cold (0.200 to 0.335 V) and 3 at each of the other corners.

| Figure, loop bench at d6d3907 | typical | slow_hot | fast_cold |
|---|---|---|---|
| band | 6 | 3 | 8 |
| counts at vmid - 60 mV, vmid, vmid + 60 mV (scaled with vdd) | 2122, 2068, 1996 | 2096, 2070, 2037 | 2050, 2000, 1908 |
| D, k, e | 126, -18, 20 | 59, -7, 22 | 142, -42, -48 |
| span (mV) | 120.0 | 114.3 | 126.0 |
| x of the rule, 2 e / D | +0.32 | +0.75 | -0.68 |
| x of the parabola's root | +0.30 | +0.69 | -0.93 |
| x of the lock voltage | +0.34 | +0.72 | -0.90 |
| slope of the rule, D_lock | 137.4 | 69.4 | 85.2 |
| slope of the parabola at its root | 137.0 | 68.7 | 63.5 |
| ring's slope, bench fit (GHz/V) | 137.5 (-2.685) | 68.7 (-1.408) | 68.1 (-1.267) |
| ring's slope, local fit (GHz/V) | 138.9 (-2.713) | 68.6 (-1.406) | 70.2 (-1.305) |
| 38.4 N / D_lock - 3 before rounding | 1.47 | 5.85 | 4.21 |
| code, Icp (uA) | 1, 19.30 | 6, 35.93 | 4, 43.79 |
| loop_gain_ratio | 0.864 | 1.012 | 0.740 |

At fast_cold the lock voltage (0.232 V) lies 6 mV above the lower level, and the ring's Kvco runs from about -1.2 GHz/V there to -3.9 GHz/V at the upper level (chords of the scratch points). The parabola follows this curve well. From the unrounded frequencies its slope is 67.6 counts at its own root and 68.2 at the lock voltage, against the ring's 68.1. The rule does not take the parabola's root, though. It takes the chord's lock point x = 2 e / D and the parabola's slope there, which is one Newton step from vmid and holds only while 2 k x is small against D. At fast_cold 2 k x is 0.40 D (the curvature bound stops at 0.5 D), x falls 0.23 steps (14 mV) short of the lock voltage, and the slope there is 25% above the ring's.

## Where the gain goes

The printed gain is the product of four factors:

- rule: the ring's slope (bench fit) over D_lock
- code step: (code + 3) over 38.4 N / D_lock, the rounding to a whole code
- pump: the measured Icp over (15 + 5 code) uA x (vdd / 0.7) / rscale
- span: 120 mV x vdd / 0.7 over the measured span

| Factor | typical | slow_hot | fast_cold |
|---|---|---|---|
| rule | 1.000 | 0.989 | 0.799 |
| code step | 0.895 | 1.017 | 0.971 |
| pump | 0.965 | 1.009 | 0.953 |
| span | 1.000 | 0.997 | 1.000 |
| product (loop_gain_ratio) | 0.864 | 1.012 | 0.740 |

In logarithmic terms the rule takes 74% of the loss at fast_cold, the code step 10% and the pump 16%. The pump factor is the trim of `rref`, which centres Icp R1 / vdd between the three corners (the Bias note's Pump reference section). The rule already rounds to the nearest code in current. At typical 38.4 N / D_lock is 4.471, just under the geometric mid-point of 4 and 5 (4.472), so rounding to the nearest code in gain would not change any of the three codes. With the local slope the fast_cold gain is 0.762 rather than 0.740.

## The band at fast_cold

The bench's band search runs its ring points at vctrl = 0.275 V at every corner, while the logic holds vctrl at vmid, which follows the supply (0.2888 V at fast_cold). At 0.2888 V band 7 runs at 4.8953 GHz and band 8 at 4.6879 GHz (scratch ring points), which the search reads as 261 and 250 fb_clk edges in 256 cycles. The logic therefore keeps band 7, by one count. In band 7 the counts are 2141, 2088 and 1993, the lock voltage is 0.319 V with Kvco -3.53 GHz/V, every rule below picks code 0, and the gain is about 0.89 with the code 0 current measured at 0.232 V. Band 8 stays the case to mend, because one edge of error on each reading of the search keeps it on a part.

## Settling at fast_cold by code

The model rows come from `cycle_response` and `settling_time` with the loop filter at 0.8, Kvco -1.267 GHz/V and the pump table of the model bench at d6d3907. The transistor rows come from scratch copies of the CI settling deck with the pump bits set for each code, run to 599.4 ns and cut at the length that the bench sets for that code (the model's settling within 0.5 ps plus 40 cycles). The back-swing is the largest error after the undershoot, taken from the mean error of the last 8 cycles of the 599.4 ns run. The move is the largest change of the error over a 16-cycle span centred in the last 30 cycles of the run.

| Figure | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|
| Icp (uA), loop gain | 43.79, 0.740 | 50.03, 0.845 | 56.25, 0.950 | 62.48, 1.055 |
| model settling within 0.5 ps (ns) | 465.2 | 415.4 | 282.7 | 280.5 |
| run length (ns) | 599.4 | 549.6 | 417.0 | 414.8 |
| back-swing, model / transistor (ps) | +1.29 / +2.04 | +0.75 / +1.25 | +0.39 / +0.62 | +0.17 / +0.28 |
| move over 16 cycles, model / transistor (ps) | 0.35 / 0.58 | 0.28 / 0.61 | 0.65 / 0.34 | 0.50 / 0.15 |
| locked cycles, model / transistor | 43 / 9 | 62 / 16 | 27 / 32 | 29 / 36 |
| locked cycles of the transistor run at 599.4 ns | 9 | 31 | 87 | 91 |

The transistor back-swing is 1.6 to 1.7 times the model's at every code. The shape otherwise agrees, and a least-squares fit of the model to the code 4 run asks for 0.96 of the bench's gain with 0.64 ps rms left, so the transistor loop is not short of gain beyond the pump table. A higher code shrinks the back-swing. Code 5 cuts it by 40%, but its own run ends while the back-swing still decays by 0.6 ps over 16 cycles (around cycle 144), and it counts 16. From code 6 on the model's back-swing stays under 0.5 ps, so the model settles on the main swing at about 283 ns and the run lasts only 125 cycles. At code 6 the transistor back-swing peaks at cycle 98 and then moves at most 0.34 ps over 16 cycles, and the count reads 32, 2 above the row. At code 7 the back-swing is 0.28 ps, the move 0.15 ps and the count 36. The model's own counts of these two runs are 27 and 29, because its 16-cycle spans then straddle the settling point.

Code 7 keeps the tail well under the count's 0.5 ps, and code 6 just under it. Code 6 is the code nearest the design gain (0.950 against 1.055 for code 7) and the one that the rule proposed below picks, so at fast_cold the row's margin rests on the run length. Once the model's back-swing drops under 0.5 ps, the model's settling plus 40 cycles leaves about 30 cycles for the count.

## Proposal

We propose to take the slope after a second Newton step on the parabola, in place of the first. From x1 = 2 e / D,

    x2 = x1 + k x1^2 / (D - 2 k x1)
    D_lock = D - 2 k x2 = (Q^2 - 8 k^2 e^2) / (D Q),   Q = D^2 - 4 k e

so the code becomes

    code = floor((384 N D Q + 5 R) / (10 R)) - 3,   R = Q^2 - 8 k^2 e^2

With k = 0 this is the chord's rule as before. R is positive wherever the curvature bound 8 |k e| <= D^2 passes, since Q is then at least D^2 / 2 and 8 k^2 e^2 at most D^4 / 8, so the bound and the table-end checks stay as they are. The parabola's exact root gives the slope sqrt(D^2 - 8 k e), which needs a square root and, with whole counts, reads 63.5 at fast_cold against the ring's 68.1, because the floor of each count enters it about twice as strongly. The chord through the two counts that bracket the lock point reads 100 at fast_cold, further off than the present rule, because its mid-point lies at x = -0.5.

Each entry gives the code and the loop gain (Icp R1 Kvco / N over design) with the bench's Kvco and pump table. The crossings use the model bench's runs at d6d3907 listed in the Model bench note's Crossings section. Fast with R and C at 1.2 has no lock voltage in its band, so it has no entry.

| Rule | typical | slow_hot | fast_cold | slow, -40 C | fast, 125 C, 0.665 V | slow, R and C at 0.8 |
|---|---|---|---|---|---|---|
| present, D_lock = Q / D | 1, 0.864 | 6, 1.012 | 4, 0.740 | 1, 0.999 | 6, 1.066 | 14, 0.944 |
| second Newton step | 1, 0.864 | 6, 1.012 | 6, 0.950 | 1, 0.999 | 6, 1.066 | 15, 0.998 |
| parabola's root | 1, 0.864 | 6, 1.012 | 7, 1.055 | 1, 0.999 | 6, 1.066 | 15, 0.998 |
| bracketing chord | 1, 0.864 | 6, 1.012 | 3, 0.634 | 1, 0.999 | 5, 0.955 | 15 with cal_fail |
| present, nearest code in gain | 1, 0.864 | 6, 1.012 | 4, 0.740 | 1, 0.999 | 6, 1.066 | 14, 0.944 |
| second Newton step, one count off | 0.864 to 1.078 | 1.012 | 0.950 to 1.055 | 0.999 | 0.955 to 1.066 | 0.836 to 0.998 |
| present, one count off | 0.864 to 1.078 | 0.904 to 1.012 | 0.740 | 0.999 | 0.955 to 1.066 | 0.783 to 0.998 |

The second Newton step keeps every case within 0.86 to 1.07, and within 0.83 to 1.08 with any one count off by one. At slow with R and C at 0.8 it picks code 15, the table's last (38.4 N / D_lock = 17.6). Band 7 at fast_cold keeps code 0 and about 0.89.

The change touches these files:

- In `rtl/gain_cal.sv` one more state after PRODUCTS forms Q^2, bend^2 / 2 (which is 8 k^2 e^2, as bend = 4 k e) and N SCALE D Q. CHECK then loads numerator + 5 R and 10 R, and DIVIDE treats R <= 0 as it treats Q <= 0. WIDE grows from 2 BITS + 10 to about 4 BITS + 12 bits, so that any 12-bit counts fit. The divider and its stop one past the table are unchanged, and the calibration takes one cycle more.
- In `model/altone/calibration.py` the functions `icp_code_from_counts`, `slope_counts` and `lock_point_steps` change with the module text. `icp_code` stays as it is.
- In `tests/test_calibration.py` the known parabola (2043, 2012, 1985) keeps code 6 with D_lock 67.21. The grid test against the RTL in Icarus and the logic bench's gain cases take the module's function and need no edit.
- The benches follow the module's command line through `calibration_code` in `benches/gain_calibration.tcl`, which `measure_presets` and `print_presets` in `benches/corner_blocks.tcl` and the pfdcp bench call. `cal_slope_counts` and `kvco_over_n_hz_per_v` then print the new slope. `model/altone/model.py` and `model/altone/closed_loop.py` use the module's functions.
- The Control logic note's Gain calibration section states the rule.

The model is not changed on its own, because the grid test holds `icp_code_from_counts` to `gain_cal.sv`. The rule must move in the RTL and the model together. A scratch copy of `gain_cal.sv` and of the module with this rule agreed in Icarus on all 108 trials of `gain_cal_tb`, 15 of which pick another code than the present rule. Q fits in 29 signed bits for any 12-bit counts, so the three new products can share one small multiplier over a few cycles if the synthesised area calls for it.

## Runs

- The `loop` bench in the clean-clone CI run at d6d3907 at typical, slow_hot and fast_cold (schematic) gave the counts, codes, gains and the code 4 settling run.
- The `model` bench at d6d3907 gave the pump tables at every code at the three corners, and the counts at the crossings (the Model bench note's Crossings section).
- Scratch ring points were copies of the CI ring deck of the lock band with a 2 ps largest step, 13 in band 8 at fast_cold (0.200 to 0.335 V), 6 in band 7 at fast_cold and 3 around the lock voltage at each of typical and slow_hot. Each took about 14 CPU-seconds, 352 together.
- Scratch settling runs at fast_cold were copies of the CI settling deck at d6d3907 with codes 5, 6 and 7, each to 599.4 ns, and took 1153, 1152 and 1111 CPU-seconds.
- The model's `cycle_response` and `settling_time` were evaluated for codes 3 to 10 at fast_cold (model).

## Outcome

The second Newton step was built into `rtl/gain_cal.sv` and the model's calibration module as proposed, with the three new products in one more state (SECOND) and the wide terms at 4 BITS + 12 bits. `tests/test_calibration.py` holds the known parabola (2043, 2012, 1985) at code 6 with D_lock 67.21 and the fast_cold counts (2050, 2000, 1908) at code 6 with D_lock 66.29, and its grid test passed against the RTL in Icarus. The logic bench case gain_fast_cold_count_one_off runs a ring bent as at fast_cold. The logic read the counts 2050, 2000 and 1908 there and picked code 6.

The benches' band search now runs at the corner's vmid as well. At fast_cold the loop, model and pfdcp benches then keep band 7 and code 0, with a loop gain of 0.921 (model bench at 3f390eb), and the loop bench counts 32 locked cycles there. The failure note "Loop drift at slow_hot and lock count at fast_cold after the matched bias and the coarse step" gives the loop runs (section Fix of the lock count).
