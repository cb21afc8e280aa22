# Larger steps in the loop decks

## What failed

The settling run of the loop bench is held to a 5 ps largest step and the whole-loop decks (the +50 ps and -50 ps transistor decks, `lock_point.sp`) to 2 ps, and the bench's cpu_s was 2208 to 2353 s a corner in the CI run at 3c061a8. Larger steps stopped on "Timestep too small", and the first Newton overshoot had been traced to the detector's always-on pass gates (`up_y` to `upb`, `dn_y` to `dnb`).

## What we tried

We tried three things together: a detector without the pass gates, `.options chgtol=1e-16 trtol=2` on the kit's own model library, and largest steps of 10, 15 and 20 ps in the settling run and 3 and 4 ps in the whole-loop decks.

A variant counts only if it runs through at typical, slow_hot and fast_cold, and its ref and fb crossings at vdd/2 and its phase error record agree within 0.5 ps with a 1 ps run of the same deck. For the settling run the 1 ps run is the first 100 ns of the deck.

### Detector without pass gates

The variant drives `upb` and `dnb` with one inverter each straight from the flip-flop output, while `up` and `dn` keep their two inverters. The weak half of each new inverter stands in for the pass gate's delay:

| Device | Connection | Fins (P, N) | Reason |
|---|---|---|---|
| nupc | up_q to upb | 3, 1 | one N fin holds upb high until up has risen, and three P fins raise it before up falls |
| ndnc | dn_q to dnb | 1, 2 | one P fin holds dnb low until dn has fallen, and two N fins lower it before dn rises |

With the pump's four steering devices as load and ideal 20 ps edges 100 ps apart (detector deck at a 1 ps step), each steering pair still makes before it breaks at both ends of the pulse:

| Figure (ps) | typical, old | typical, new | slow_hot, old | slow_hot, new | fast_cold, old | fast_cold, new |
|---|---|---|---|---|---|---|
| ref to up | 35.4 | 34.6 | 46.5 | 45.4 | 27.9 | 27.2 |
| upb fall after up rise | 4.8 | 6.3 | 5.6 | 7.1 | 4.4 | 5.9 |
| up fall after upb rise | 6.2 | 8.9 | 7.8 | 11.4 | 5.4 | 7.5 |
| fb to dnb | 33.8 | 31.9 | 44.4 | 42.2 | 26.5 | 25.0 |
| dn rise after dnb fall | 6.6 | 7.1 | 8.5 | 9.0 | 5.4 | 6.0 |
| dnb rise after dn fall | 6.4 | 7.6 | 8.1 | 9.6 | 5.4 | 6.5 |

A form with three inverters to `upb` and `dnb` was tried first on the same deck. On the dn side `dnb` drives the output switch, and through three stages it fell only 2.4 ps ahead of `dn` at typical, against 6.6 ps before, which would move the lock point, so that form was dropped.

On the detector deck alone, with the options, the old and the new detector both ran at 10 and 20 ps at every corner. Without the options both stopped at a 20 ps step 44 ps after the first reference edge (typical) or 6 ps after it (fast_cold), naming `xpfd.up_s1`. The pass gates are therefore not what stops the detector alone.

The `pfdcp` bench with the new detector met both of its rows at every corner:

| Row | Limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| ref_spur (dBc), new detector | at most -35 | -81.6 | -82.36 | -79.55 |
| static_phase_error_mismatch (ps), new detector | within 40 | 13.458 | 13.528 | 15.086 |
| ref_spur (dBc), old detector, CI run at 3c061a8 | at most -35 | -79.13 | -84.83 | -77.33 |
| static_phase_error_mismatch (ps), old detector, CI run at 3c061a8 | within 40 | -10.42 | -13.78 | 11.29 |

The new detector moves the loop's static error by +3.5 to +3.8 ps (settling run, table below), and over the first 100 ns its 1 ps runs lie up to 4.5, 3.8 and 6.4 ps from those of the old detector at typical, slow_hot and fast_cold. In the `pfdcp` bench the worst seed moved from -10.42, -13.78 and 11.29 ps to 13.458, 13.528 and 15.086 ps.

### Settling run

CPU seconds of the whole settling deck (701 ns at typical and fast_cold, 809.7 ns at slow_hot), against 955, 1252 and 1000 s for the bench's own run at 5 ps with the old detector and the default options:

| Variant | typical | slow_hot | fast_cold |
|---|---|---|---|
| new detector, options, 10 ps | 748 | 738 | 620 |
| new detector, options, 15 ps | 703 | 680 | 781 |
| new detector, options, 20 ps | stopped at 214.3 ns after 250 s | 697 | stopped at 7.79 ns after 12 s |
| old detector, options, 15 ps | 659 | 727 | 701 |
| old detector, options, 20 ps | not run | not run | stopped at 7.79 ns after 9 s |

Every 20 ps stop named `start`. At fast_cold the old and the new detector stopped within 1.2 ps of the same time, so the stop does not come from the pass gates.

Largest gap in ps over the first 100 ns against the 1 ps run of the same detector with the options, as edge (the worse of ref and fb) and phase error:

| Variant | typical | slow_hot | fast_cold |
|---|---|---|---|
| new detector, 10 ps | 0.22, 0.20 | 0.62, 0.69 | 0.24, 0.22 |
| new detector, 15 ps | 0.43, 0.43 | 0.29, 0.39 | 0.37, 0.34 |
| new detector, 20 ps | 0.44, 0.46 (before its stop) | 0.33, 0.41 | stopped |
| old detector, 15 ps | 0.39, 0.40 | 0.26, 0.28 | 0.33, 0.33 |
| old detector, 5 ps, default options (the bench's run) | 1.64, 1.70 | 0.65, 0.57 | 1.33, 1.57 |

The gaps are scattered from cycle to cycle rather than growing, and they come from where the coarser steps fall on the edges. The bench's own 5 ps run without the options lies further from the 1 ps run than any 15 ps run with them, because the default `chgtol` never shortens the step before an edge (tool notes, section Why ASAP7 decks stop at larger steps).

Settled static error and locked cycles of the whole run:

| Variant | typical | slow_hot | fast_cold |
|---|---|---|---|
| old detector, 5 ps, bench run | -2.445 ps, 93 | -5.29 ps, 127 | 1.69 ps, 74 |
| old detector, 15 ps | -2.495 ps, 80 | -5.276 ps, 109 | 1.131 ps, 66 |
| new detector, 10 ps | 1.108 ps, 79 | -1.81 ps, 37 | 4.893 ps, 66 |
| new detector, 15 ps | 1.115 ps, 86 | -1.814 ps, 121 | 4.891 ps, 65 |
| new detector, 20 ps | stopped | -1.834 ps, 126 | stopped |

At slow_hot the 10 ps run left only 37 locked cycles. Its error moved by 0.15 ps (standard deviation) from cycle to cycle over the last 60 cycles, against 0.03 ps at 15 ps and 0.002 ps at 5 ps without the options, and the lock count allows 0.5 ps over 16 cycles. A larger step can therefore cost lock count even where its edges pass.

### Whole-loop decks

With the options, a 4 ps step ran the fast_cold +50 ps transistor deck with the new detector in 933 s, against about 486 s for one run at 2 ps without them (half of the 972 s that the CI run at 3c061a8 spent on the pair). The matching `trail.sp` was stopped by hand after 135 s. The pair was not run at 3 ps or at the other corners, and no 1 ps run of it was made, so the pair's correction and model agreement were not measured with the new detector. At fast_cold the lock point deck below cost 157 to 184 s with the options at every step from 1 to 4 ps, so there the step is set by the truncation-error control at the 4.8 GHz edges, and the tighter options only add points.

The `lock_point.sp` deck has no detector. CPU seconds, and the largest clk and fb edge gaps over 9 ns against a 1 ps run with the options:

| Variant | typical | slow_hot | fast_cold |
|---|---|---|---|
| 2 ps, default options (bench run) | 101.6 s; 3.26, 2.45 ps | 88.7 s; 3.32, 2.38 ps | 105.0 s; 2.60, 2.14 ps |
| 3 ps, options | 103.9 s; 1.45, 1.19 ps | 71.1 s; 5.73, 4.19 ps | 180.4 s; 0.19, 0.36 ps |
| 2 ps, options | not run | not run | 184.2 s; 0.84, 0.74 ps |
| 4 ps, options | 102.5 s; 1.44, 1.15 ps | 68.7 s; 5.67, 4.14 ps | 156.8 s; 0.10, 0.29 ps |
| 4 ps, default options | not run | not run | stopped at 0.50 ns after 8 s |
| 1 ps, options (reference) | 118.3 s | 129.0 s | 172.1 s |

The oscillator's edges drift apart over the 43 periods. Only fast_cold meets 0.5 ps at 3 and 4 ps, and there the options cost 49 to 72% more CPU than the bench's own run, while at typical and slow_hot the edges lie 1.2 to 5.7 ps from the 1 ps run. The bench's own 2 ps run lies 2.4 to 3.3 ps from the 1 ps run at every corner.

## Result

- The detector without pass gates is not kept. With the options the old detector runs the settling deck at 15 ps as well, within 0.5 ps of its own 1 ps run and at less CPU at typical and fast_cold, and both detectors stop at the same time at 20 ps at fast_cold. The new one would only move the static error by +3.5 to +3.8 ps.
- The settling run can take `.options chgtol=1e-16 trtol=2` and a 15 ps largest step, with 5 ps as its first fallback. Against the bench's own 5 ps runs this saves 296, 525 and 299 s at typical, slow_hot and fast_cold, about 19 CPU-minutes over the three corners. With the cpu_s of the CI run at 3c061a8 (2208, 2305 and 2353 s) the bench would cost about 1910, 1780 and 2050 s a corner, and the transistor pair at 2 ps (about 950 s a corner) becomes the largest part.
- The whole-loop decks keep 2 ps and the default options.

The deck lines of the loop bench that change are the settling run's `.tran` line, which gains `.options chgtol=1e-16 trtol=2` on the line before it, and its step list, which becomes `{15p 5p 3p}` in place of `{5p 3p 2p}`.

## Further trials

On scratch copies of the typical settling deck (first 100 ns) and of the typical +50 ps transistor deck (first 14 ns), from the loop bench at commit c22ef71, one ngspice each:

| Deck and variant | Result |
|---|---|
| settling, detector without pass gates, default options, 10 ps | stopped at 1.06 ns (typical) and 1.05 ns (fast_cold) |
| settling, the same with `chgtol=1e-15` | stopped at 1.24 ns |
| settling, the same with `chgtol=1e-16` and the default `trtol` | stopped at 4.57 ns |
| settling, the same with `chgtol=1e-15 trtol=2`, 8 ps | stopped at 87.8 ns |
| +50 ps transistor deck, 2 ps, `reltol=1e-2 vntol=1e-4 abstol=1e-9` | 23% less CPU, but the fb edges moved by 0.4, 0.7, 1.1 and 1.4 ps over the first four, a drift of about 0.35 ps a cycle that would reach the half sum |
| +50 ps transistor deck, 2 ps, `reltol=3e-3` | no less CPU, fb edges within 0.06 ps |

Only the pair of options named above runs the settling deck at a larger step, and neither tolerance saves CPU in the whole-loop decks.


## What we kept

The settling run of the present bench is shorter (the model's settling within 0.5 ps plus 40 cycles, 562 to 699 ns), and at that length the 15 ps step with the options was run once more on its decks at each corner, old detector, beside the same decks at 5 ps:

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| CPU at 5 ps, default options (s) | 765 | 967 | 577 |
| CPU at 15 ps, options (s) | 709 | 794 | 720 |
| locked cycles at 5 ps / 15 ps | 52 / 40 | 86 / 65 | 64 / 65 |
| static phase error at 5 ps / 15 ps (ps) | -2.58 / -2.57 | -4.38 / -4.31 | 1.29 / 0.69 |

The 5 ps typical figure is from the clean-clone CI run pinned to two cores, the others from `signoff sim` runs of the loop bench at commit f21f3d1 with other runs beside them, so the CPU seconds carry the machine's load. The saving is 7 to 18% at two corners and none at fast_cold, and the lock count at typical falls from 52 to 40 against the row's 30, because the coarser step makes the error move from cycle to cycle. The settling run therefore keeps its 5 ps step and the default options, and the whole-loop decks keep 2 ps. The loop bench stays over its line of 60 CPU-minutes (the design note "CI time" has the figures and the analysis).

## Runs

- Bench runs: `signoff sim signoff/altone.toml loop --corner NAME` with `ALTONE_SPICE_JOBS=1` at commit a9dbffd, stopped once the transistor deck and `trail.sp` were written. The settling figures equal those of the CI run at 3c061a8 at every corner.
- Scratch runs: copies of those decks with the detector, the options and the largest step changed, one ngspice each, three side by side. CPU time from `time`, user plus system.
- Detector deck: the detector with the four steering devices of the pump as load, ideal 20 ps edges on ref and fb 100 ps apart, 8 ns.
- `signoff sim signoff/altone.toml pfdcp --corner NAME` with the new detector in `blocks/pfd.sp`.
