# Closed loop

The whole transistor loop costs about 12 s of CPU for each simulated nanosecond, so a run long enough to settle a 100 ps step would take over an hour a corner. The loop bench (`tclsh benches/loop.tcl`) therefore closes the loop in two runs at each corner, as the specification allows:

- a settling run, with the transistor bias, detector, pump, amplifier and filter around an oscillator and divider that are fitted at the corner, which runs until the step has settled;
- a ten-cycle run of the whole transistor loop, started in lock with a +50 ps phase step, which shows the count and a correction of the right sign.

Both runs start from presets that the bench measures at its own corner. Nothing is shared with the other benches.

## Presets

The loop bench takes the same presets as the model bench, with the same procedures of `benches/corner_blocks.tcl` (see the design note "Model bench", section Presets): the band from a binary search at vmid, the two held levels of the gain calibration and their clk4 counts, the icp code by the calibration rule, the lock voltage from two secant steps, Kvco at the lock voltage, and the pump's sink and source current at every code with the output held at the lock voltage. The oscillator points of the presets run the bias, ring, load bank and buffer alone, with 1 fF for the divider and corrector inputs.

A 9 ns run of the oscillator, divider and corrector at the lock voltage, with every load of the transistor run, then gives the first full-count feedback edge, the oscillator's frequency at the lock voltage, the delay of the reference buffer, and the oscillator's mean current and virtual supply.

Every deck of the bench carries the flip-flop loads as their Liberty input capacitance at TT: the p register and the Gray counter on `fb` (five DFFHQNx1 clock pins and a NAND2xp5 input, 2.87 fF) and the serializer on `clk_out` (eight DFFHQNx1 clock pins, 3.80 fF, beside its 10 fF). As cells they cost 1.6 times the CPU time of the transistor runs. The `mmd` bench carries the cells themselves.

Every run uses N = 16 (p = 10000), the icp code that the calibration picks at the corner, the corrector at its mid code, and `cal` and `start` low. The model's Icp is the mean of the sink and source current of that code. Static controls come from kit tie cells with 10 fF of route, the band bits from kit INVx3 drivers, and the reference from a pulse source with 20 ps edges through a kit INVx2 and INVx1. The kit cells are taken from the kit netlist with each extracted net lumped into one node.

## Settling run

The detector, pump, amplifier, filter and bias are transistors. The oscillator and divider are a phase integrator (`bdrift`, `cdrift`) whose rate is the measured frequency at the lock voltage plus Kvco times the departure of vctrl from it. A B-source turns every sixteenth cycle of its phase into an edge of about 20 ps, and the feedback edge then leaves through the same kit INVx2 and INVx1 as the reference. Copies of the ring's two header devices load vctrl and vbh, with the ring's 1 pF on vv and a resistor that draws the oscillator's measured current at its measured vv.

The run starts from the same preset voltage as the transistor run (see below), and the integrator runs there at the frequency that the whole oscillator was measured at, within 0.25 ps a cycle of 4.8 GHz, so the run is a phase step and not a frequency step as well. The project row `loop_start` holds the growth of the error beyond its first value over the first 12 cycles within 10% of the step. The feedback edge starts 100 ps after the reference edge (about 112 ps at the detector, because `fb` carries more load than `ref`). The run lasts until the model's response to the same step has settled within 0.5 ps (`model/altone/loop_response.py` at the measured Icp and Kvco, with R and C of the corner), plus 40 reference cycles for the lock count.

No 4.8 GHz node is left in this run, but the detector's own edges still hold its largest step to 5 ps (see the failure note on the loop time step).

## Transistor run

The whole loop of `blocks/altone.sp` starts from the lock state: band, codes, the preset voltage on every filter node, and the ring's start state, with `dump` left to the operating point. The first reference edge reaches the detector 50 ps before the first full-count feedback edge, with the step taken about the settling run's static error, where the loop rests. The run lasts ten reference cycles.

The run's error record less the settling run's static error is the loop's response to the step. The model's response to the applied 50 ps step is taken off it, and the largest gap is the model error. The model also takes the preset's measured drift (below) as a frequency offset, so a preset away from lock cannot pass for a loop of the wrong gain, and a dead pump leaves the whole step in the gap (design review, cases P1 and P2). The first cycle's gap is printed as `rest_offset_ps`, the offset between the whole loop's rest and the settling run's static error.

The preset comes from 9 ns runs of the whole oscillator, divider and corrector with every load of the transistor run. The first runs at the lock voltage of the presets. A Newton step through the Kvco of the ring runs gives the next voltage, and a run there measures its frequency and first full-count feedback edge. Where the feedback period still differs from the reference period by more than 0.25 ps, a secant through the last two points gives one more, up to three in all. The last point is the preset of the settling and transistor runs, and its feedback period less the reference period is the preset's drift (`preset_drift_ps_per_cycle`), which the project row `loop_drift` holds to 0.5 ps a cycle. At fast_cold the first point lies 0.58% low, 19.3 ps a cycle, and the Newton step leaves 0.42 ps a cycle, so the secant runs there (results below). The reference source starts half an edge earlier than the buffer delay suggests, because ref_delay runs from the middle of the source's edge.

Every deck runs through the bench runner (`benches/runner.tcl`), which runs no more decks side by side than the cores that signoff gives the bench (one in a signoff run) and prints a line as each deck starts and ends. The settling run goes before the transistor run, because the transistor run needs its static error.

### One run instead of a pair

Before 2137cd9 the bench ran a pair of transistor runs, the second with a -50 ps step. Half the difference of the two records was the response, and half their sum held what the preset adds. The second run cost 588.5 to 620.6 CPU-s a corner in the clean-clone run at 5a30d01. To check that one run against the settling run's static error gives the same answer, we measured the +50 ps records of the clean-clone `.ci/run` at 5a30d01 (eight cores, schematic) with the single-run measurement in a scratch run, taking each corner's static error from the same run's settling run. The model takes Icp from that run's pump table and Kvco from its settling deck, and with them the pair's measurement of both records gives the figures that the run printed, to five digits.

| Figure | typical, pair | typical, one run | slow_hot, pair | slow_hot, one run | fast_cold, pair | fast_cold, one run | Limit |
|---|---|---|---|---|---|---|---|
| static error of the settling run (ps) | -3.087 | | -10.18 | | 1.117 | | |
| response_first_ps | 49.97 | 49.61 | 50.00 | 49.83 | 49.94 | 49.53 | |
| response_last_ps | 19.83 | 19.78 | 18.40 | 18.02 | 17.67 | 17.59 | |
| correction_pct | 60.32 | 60.12 | 63.20 | 63.83 | 64.62 | 64.49 | at least 10 |
| model_error_pct | 6.15 | 6.35 | 6.12 | 6.76 | 6.15 | 6.37 | at most 20 |
| drift_ps_per_cycle | 0.0487 | 0.0421 | 0.0102 | 0.0422 | 0.0552 | 0.2409 | at most 0.5 |
| rest_offset_ps | | -1.99 | | -2.05 | | -1.38 | |
| power_mw | 1.716 | 1.719 | 1.446 | 1.449 | 2.076 | 2.079 | at most 16 (typical) |

This first form of the one-run measurement scaled the model by the first cycle and took the slope of the residual as the drift. The pair's drift is the slope of its half sum, and the residual's slope is something else. The residual is mostly the model's own gap. The transistor loop runs up to 3.4 ps below the model's response in the second to fourth cycle and comes back to within 1.1 ps by the tenth, and the pair's half difference shows the same gap, with slopes of 0.019, 0.066 and 0.218 ps a cycle against the model. The half sum less the static error stays between -0.04 and -0.58 ps at every corner, with a mean of -0.29, -0.41 and -0.29 ps. The fast_cold drift of 0.24 ps a cycle is therefore almost all model gap, and the mean residual of about -2 ps is mostly the gap as well. Correction and model error move by at most 0.64 points. A review of that form (design review, cases P1 to P6) showed that one record cannot tell a preset away from lock from a loop of the wrong gain, and that the residual's slope can flag a healthy loop or hide a drift. The bench therefore measures the preset's drift on the whole oscillator, gives it to the model, and scales the model by the applied step.

## Figures

| Figure | Run | Definition |
|---|---|---|
| locked_cycles | settling | consecutive final reference cycles in lock. A cycle is in lock when it holds exactly one feedback edge, its error lies within 2 ps of the settled error (the mean of the last 8 cycles), and the error moves less than 0.5 ps over the 16 cycles around it. The count is zero unless the first error less the settled error is at least 90% of the step. |
| phase_error_ps | settling | settled static phase error at the detector inputs, feedback edge less reference edge |
| first_error_ps, removed_pct | settling | error of the first cycle, and the share of the step the run removed |
| start_growth_pct | settling | largest growth of the error beyond its first value over the first 12 cycles, as a share of the step, which a preset frequency error would add (project row `loop_start`, at most 10) |
| miscounts | transistor | intervals between feedback edges that do not hold exactly 16 oscillator periods |
| response_first_ps, response_last_ps | transistor | the response (the error less the settling run's static error) at the first and the tenth cycle |
| correction_pct | transistor | share of the first response removed by the tenth cycle |
| model_error_pct | transistor | largest gap between the response and the model's response to the applied step with the preset's drift, as a share of the step |
| rest_offset_ps | transistor | the gap at the first cycle |
| power_mw | transistor | mean power of the PLL supply from the first reference edge to the end (the kit cells have their own supply) |
| band, vctrl_lock_v, kvco_ghz_per_v, flock_ghz | presets | the presets at the corner |
| lock_points, vctrl_pair_v, fpair_ghz | presets | the whole-oscillator points run, and the preset voltage of the settling and transistor runs with its measured frequency |
| preset_drift_ps_per_cycle, drift_ps_per_cycle | presets | the preset's feedback period less the reference period, signed and as a magnitude (project row `loop_drift`, at most 0.5) |
| cal_vctrl_kv01_v, cal_vctrl_kv10_v, cal_step_mv, cal_count_kv10, cal_count_kv00, cal_count_kv01, cal_difference, cal_slope_counts, cal_fail | presets | the held levels of the gain calibration, the clk4 counts at vmid - 60 mV, vmid and vmid + 60 mV (computed from simulated ring frequencies, not counted), the chord, the rule's slope at its lock point after two Newton steps from vmid (the Control logic note's Gain calibration section), and its result |
| kvco_over_n_hz_per_v | presets | Kvco over N as the calibration measures it, -slope * 4 * f_ref / (512 * 0.12 V * N) |
| icp_code, icp_ua, icp_sink_ua, icp_source_ua | presets | the calibrated code and its currents at the lock voltage |
| loop_gain_ratio | presets | Icp R1 Kvco / N against its design value (30 uA, 8.5 kohm, -2.0 GHz/V, N = 16) |
| model_settle_ns, settling_stop_ns | presets | the model's settling time to 0.5 ps and the length of the settling run |
| presets_cpu_s, lock_point_cpu_s, settling_cpu_s, transistor_cpu_s, cpu_s | all | ngspice CPU time of each part and in all |

The arithmetic is in `model/altone/measure.py`, `model/altone/loopcheck.py`, `model/altone/step_response.py` and `model/altone/loop_response.py`, with tests in `tests/`.

## Results

From the clean-clone `.ci/run` at 69a6097 pinned to two cores (schematic), with the matched bias, the coarse header step at hr = 10, the band search at the corner's vmid, the three-count calibration with its second Newton step, the preset measured on the whole oscillator and the single transistor run. Every loop row is met at every corner.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| band | 6 | 3 | 7 | |
| lock voltage (V) | 0.2952 | 0.3022 | 0.3265 | 0.15 to 0.40 |
| Kvco at the lock point (GHz/V) | -2.685 | -1.409 | -3.700 | |
| calibration counts at kv = 10 / 00 / 01 (computed from simulated ring frequencies, 512 cycles) | 2122, 2068, 1996 | 2096, 2070, 2037 | 2141, 2088, 1993 | |
| icp code, Icp (uA) | 1, 19.30 | 6, 35.93 | 0, 18.66 | |
| loop_gain_ratio | 0.864 | 1.013 | 0.921 | 0.75 to 1.33 (architecture, section Loop) |
| frequency at the lock voltage, whole oscillator (GHz) | 4.7962 | 4.7994 | 4.7723 | |
| whole-oscillator points (lock_points) | 2 | 2 | 3 | |
| preset voltage (V) and its frequency (GHz) | 0.29376, 4.800052 | 0.30177, 4.800016 | 0.31885, 4.799966 | |
| preset_drift_ps_per_cycle | -0.0360 | -0.0111 | 0.0237 | magnitude at most 0.5 (own row) |
| model settling time to 0.5 ps (ns) | 444.3 | 617.7 | 283.8 | |
| settling run length (ns) | 578.6 | 752.0 | 418.1 | |
| locked_cycles | 62 | 76 | 32 | at least 30 |
| start_growth_pct | 0 | 0 | 0 | at most 10 (own row) |
| phase_error_ps | -3.087 | -10.18 | 1.115 | within 40 |
| miscounts | 0 | 0 | 0 | 0 |
| response_first_ps, response_last_ps | 49.61, 19.54 | 49.51, 17.90 | 49.63, 17.61 | |
| correction_pct | 60.61 | 63.84 | 64.51 | at least 10 |
| model_error_pct | 6.97 | 7.49 | 7.17 | at most 20 |
| rest_offset_ps | -0.39 | -0.49 | -0.37 | |
| power_mw | 1.719 | 1.449 | 2.079 | at most 16 (typical) |
| presets_cpu_s | 120.1 | 109.4 | 109.0 | |
| lock_point_cpu_s | 268.8 | 238.5 | 305.7 | |
| settling_cpu_s | 871.6 | 1062.3 | 548.1 | |
| transistor_cpu_s | 485.4 | 509.8 | 438.9 | |
| cpu_s | 1746.0 | 1920.0 | 1401.7 | |

With the applied step as its scale and the preset's drift in it, the model lies 0.39 to 0.49 ps from the response at the first cycle (the rest offset) and 7.0 to 7.5% of the step from it at worst, against 6.4 to 6.8% when the model was scaled by the first cycle. At fast_cold the first whole-oscillator point lies 0.58% low (19.3 ps a cycle), the Newton step leaves 0.42 ps a cycle and the secant 0.024 ps.

At fast_cold the band search at vmid (0.2888 V there) keeps band 7, as the logic does, where the search at a fixed 0.275 V had taken band 8. In band 8 the calibration's first rule set the loop gain to 0.740 and the settling run counted 9 locked cycles. The second Newton step picks code 6 there instead of 4 (failure note on the loop gain after the three-count calibration at fast_cold), but no loop run covers band 8 now. Band 7 locks with 32 cycles, 2 above the limit. Its run ends 40 cycles after the model's settling time (418.1 ns), while the error's back-swing of 1.3 ps at 348 ns is still decaying, so few cycles count. The drift at slow_hot, then the slope of the pair's half sum, fell from 9.07 ps a cycle in the CI run at d6d3907 to 0.0102 once the operating point started the detector clear (failure note on the loop drift and lock count after the matched bias).

Starting from this preset, the settling run's error shrinks from its first cycle at every corner. With the earlier preset from the first oscillator point alone it grew from 115 to 169 ps at fast_cold (design review, case D8).

The settling run at typical is plotted in `doc/plots/lock_typical.png`, written by the loop bench in the CI run at 69a6097.

## Whole loop at every corner

`make lock-corners` runs the whole transistor loop from the loop bench's presets until it has locked, at typical, slow_hot and fast_cold side by side. It is not part of CI. Each corner is a `signoff sim` of the loop bench with `LOOP_LOCK_CYCLES=151` and `LOOP_LOCK_STEP=100e-12` set. The bench then measures its presets as in CI (band, calibrated icp code, lock voltage, and the whole-oscillator preset with its drift) and writes `lock_run.sp` through the same procedure as `step_run.sp`, in place of the settling and ten-cycle runs. The deck holds the whole loop of `blocks/altone.sp` with the corrector at its mid code, and runs with KLU at a largest step of 2 ps. Its reference edge leads the first full-count feedback edge by 100 ps. The run lasts as long as the settling run would (the model's settling time to 0.5 ps plus 40 cycles), and at least 151 reference cycles, about 500 ns.

The loop rests at the run's own settled error (the mean of its last 8 cycles), so the step about the rest is 100 ps less that error. The figures come from the loop bench's own measurements:

- `locked_cycles`, the static phase error and the start growth as in the settling run (`loopcheck.py`);
- miscounts, the model gap and power as in the ten-cycle run (`step_response.py`), with the model answering the step about the rest with the preset's measured drift;
- the drift at the end, which is the least-squares slope of the error over the last 16 cycles (`lock_response.py`).

`model/altone/lock_corners.py` prints the table below from the three run folders and draws the plot, and it fails on a corner without a record. A run takes two to three CPU-hours, more than the 110 minutes that the loop bench's entry in the sign-off configuration allows, so the target runs signoff with a configuration of its own that includes the project's and sets `patience = 3`. signoff lists the rows of the settling and ten-cycle runs as not measured in these runs, because the bench skips those runs, and the target takes its figures from its own table.

### Results

From scratch runs of the target's commands at 73204e4 (schematic), one corner a core, in a scratch folder outside the repository (the measurement and the table at 3f2d466). The whole transistor loop locks at every corner, with 44, 76 and 49 locked cycles against the 30 of the lock count, and no feedback interval holds other than 16 oscillator periods.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| band, icp code, Icp (uA) | 6, 1, 19.30 | 3, 6, 35.93 | 7, 0, 18.66 | |
| preset voltage (V) | 0.29376 | 0.30177 | 0.31885 | |
| preset drift (ps a cycle) | -0.0360 | -0.0111 | 0.0237 | |
| model settling time to 0.5 ps (ns) | 444.3 | 617.7 | 283.8 | |
| run length (ns), reference cycles | 580.9, 174 | 754.3, 226 | 504.2, 151 | |
| step about the rest (ps) | 102.20 | 108.94 | 98.09 | |
| locked cycles | 44 | 76 | 49 | at least 30 |
| locked cycles of the model at the same length | 44 | 82 | 53 | |
| static phase error (ps) | -2.20 | -8.94 | 1.91 | within 40 |
| drift over the last 16 cycles (ps a cycle) | 0.0079 | 0.0060 | -0.0059 | |
| start growth (% of the step) | 0 | 0 | 0 | |
| miscounts | 0 | 0 | 0 | 0 |
| largest model gap (% of the step), at cycle | 6.67, 4 | 6.91, 4 | 6.67, 3 | at most 20 |
| model gap at cycles 1, 10, 30, 100 and the last (ps) | -0.26, -2.54, 0.19, -0.20, 0.06 | -0.50, -1.94, -0.65, -0.16, 0.24 | -0.22, -0.21, -0.06, -0.04, -0.10 | |
| undershoot, transistors and model (ps) | -17.72, -17.59 | -14.56, -13.48 | -21.67, -20.90 | |
| power (mW) | 1.716 | 1.446 | 2.076 | at most 16 (typical) |
| CPU of the whole-loop run (s) | 7224.9 | 9047.4 | 6784.5 | |
| CPU in all (s) | 7574.8 | 9393.4 | 7237.8 | |

The largest gap lies in the third and fourth cycles, where the transistor loop runs 6.5 to 7.5 ps below the model, as in the ten-cycle run. From cycle 30 on the gap stays within 0.5 ps at typical, and within 1.21 and 2.32 ps at slow_hot and fast_cold, where the transistor loop's undershoot is deeper than the model's (largest at 147 and 160 ns). The settled errors lie within 1.3 ps of the settling runs' -3.09, -10.18 and 1.12 ps in the CI run at 69a6097, and the power within 0.003 mW of its ten-cycle runs. At slow_hot the transistor loop counts 6 cycles fewer than the model, because its undershoot, 1.1 ps deeper, returns into the 2 ps band later. At the end the error moves by less than 0.01 ps a cycle at every corner.

The runs took 7224.9, 9047.4 and 6784.5 CPU-s for the whole-loop deck, 12.4, 12.0 and 13.5 CPU-s a simulated ns, with the other cores of the host busy. The settling and ten-cycle runs were not made in these runs, and the crossings were not run.

The three transients, the error less the settled error of the transistor loop and of the model, are plotted in `doc/plots/lock_corners.png`, drawn from these runs.

## CPU time

In the clean-clone run at 69a6097 the three corners took 1746.0, 1920.0 and 1401.7 CPU-s, 84.5 CPU-minutes in all: the settling runs 41.4, the transistor runs 23.9, the whole-oscillator points 13.6 and the presets 5.6 (Results table). The paragraphs below are from the scratch runs at 2137cd9, before the preset was measured.

The presets take 140 to 156 s a corner in the runs at 2137cd9. The oscillator points of the band search, the calibration and the secant steps run the ring, load bank and buffer alone, and the loop bench measures the pump current of the picked code alone. Only the 9 ns points at the lock voltage keep every load of the transistor run, because their first full-count edge and frequency preset the transistor run.

In the runs at 2137cd9 the three corners took 2128.9, 2285.9 and 1819.0 CPU-s, 103.9 CPU-minutes in all, against the line of 60 in the architecture's budget. The settling runs took 55.7 of them and the transistor runs 29.1. The same decks at 3f390eb, with the pair, took 108.7 CPU-minutes in scratch runs, of which 44.4 were the pairs. The single run took 587.4, 546.6 and 610.4 CPU-s. The clean-clone run at 5a30d01, on eight cores with nothing else on the machine, spent 564.0, 524.3 and 581.6 CPU-s on the same +50 ps runs and 611.6, 588.5 and 620.6 on the -50 ps runs that are now dropped. CPU seconds on this host move with its load, and eight ngspice runs shared it during the runs at 2137cd9.

- The detector's edges hold the settling run's largest step to 5 ps with the default options, so it costs about 1.3 s a simulated ns in the run at f21f3d1 and 1.9 s in the runs at 2137cd9. A 15 ps step with `.options chgtol=1e-16 trtol=2` runs at every corner but saves little at the shorter run length and costs lock count (the failure note on the larger loop step).
- The whole transistor loop costs 15 to 18 s of CPU a simulated ns at 2 ps with KLU, operating point included, so the ten-cycle run of 34 ns costs 500 to 610 s. Larger steps with the tighter options cost more, not less.

The design note "CI time" gives the whole run's CPU by bench.

## Behavioural loop

`benches/loop_behavioural.sp` closed the loop first with XSPICE flip-flops for the detector, a B-source pump and oscillator, and the real filter. It fixed the sign (UP sinks, so a leading reference lowers vctrl with a negative Kvco). The transistor blocks then went in together, and the failures this caused are in `doc/failures/` (the loop operating point and the time step).
