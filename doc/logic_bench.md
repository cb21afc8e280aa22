# Logic bench and reset test

The logic bench runs `altone_logic` in Icarus under cocotb and closes its loops around Python stand-ins for the oscillator, the divider, the pump and filter, and the corrector's sensor and comparator. Each case starts from reset and lets the logic run its own sequence, so the band search, the gain calibration, lock detection and the duty trim all act on a plant that answers them. The reset test is a separate plain SystemVerilog testbench.

## Harness

`tb/logic/logic_harness.sv` instantiates the logic and holds the clocks. ref_clk toggles every 1666.667 ps (a 3333.334 ps period) while `reference_running` is high. clk4 toggles at a half period that the oscillator stand-in writes whenever the frequency moves by more than 2 ppm. A feedback pulse of 800 ps is sent on every change of `fb_request`. Python reads the controls as one packed vector (`hr`, `start`, `cal`, `kv`, `band`, `icp`, `p`) at each feedback edge, so a control change reaches the plant within one feedback period.

The plant in `tb/logic/plant.py` is advanced from feedback edge to feedback edge. Reference edges are not awaited in Python. They are times k T from the reference start, and the detector takes them on the way. After each feedback edge the bench reads `p` from the logic and the divider starts a count of exactly that word, so in test mode the MASH stream itself moves the edges.

## Stand-ins

| Part | Equation or rule |
|---|---|
| Oscillator | f = r^(hr - 2) (f0 / (1 + s)^band + Kvco (vctrl - 0.275 V) + c (vctrl - 0.275 V)^2), band 0 the fastest, r = 1.09 for a header step (15 % of current, frequency about current^0.6), bend c zero unless a case says otherwise |
| Divider | a feedback edge when the oscillator phase has advanced by the word p read at the previous edge; clk4 at f / 4 |
| Calibration amplifier | with `cal` high, vctrl slews at 1.3 V/us toward 0.275 V (+60 mV for kv = 01, -60 mV for kv = 10), then settles with a time constant of 20 ns |
| Detector and pump | three-state detector, UP sinks and DN sources 15 uA + 5 uA icp, an optional leak current, and no current past the rails |
| Filter | the exact R1 C1, C2, R3 C3 network of the loop filter, solved as independent modes between edges |
| Duty sensor | duty = d0 + 1 % per signed code, one pole of 5 ns |
| Comparator | `cmp` high when the sensed duty less 50 % exceeds the offset, whose sign `swap` turns over; decided on the rising edge of cmpclk |

The equations are checked by `tests/test_plant.py` against known answers: the band ends, the matrix exponential of the filter, the charge a pump current leaves on the capacitors, the slew and settling of `cal`, a 100 ps step removed by the loop, the static error that a leak sets, a 0.5 % slip with the pump stopped, the count difference of the kv steps (49.7 at -0.97 GHz/V) and the sign of the comparator offset under `swap`.

Every case also checks the plant's side of the interface: kv never 11, a divider word within 8 to 31, code_up and code_dn never both non-zero, `swap` changing only while cmpclk is low, and vctrl within 1 mV of vmid each time `cal` falls and the loop closes. Where a case watches the p register, every word that fb_clk captured must be one that the logic launched or offered through its handshake.

The gain checks read the three counts that the logic itself kept (`low_count`, `high_count` and the last window's count inside gain_cal) and compare the logic's own code and fail flag with `icp_code_from_counts` of the model's calibration module at those counts.

## Tone words at the bound

The bench also runs `tb/tone_word_tb.sv`, in which `control_registers` drives `tone_gen` directly (without the extra settings register of `altone_logic`, which only delays the settings by one ref_clk cycle). A script written by `python -m altone.tone words` sets tone 0 to each boundary word through register writes (the amplitude to 0, then TONE0_SHIFT, TONE0_B and the amplitude at its bound), runs it in test mode for 4096 cycles, then starts it again and, while it runs, writes the amplitude one above the bound and TONE0_B = 0x8BEF. A second `tone_gen` keeps the settings from before test mode, and the tone of the register path must equal it on every clock.

| Word | b | Shift | Accepted amplitude | Refused amplitude |
|---|---|---|---|---|
| 1 MHz | 230 | 5 | 14587 | 14588 |
| 20 MHz | 2832 | 0 | 7392 | 7393 |
| b6144_shift0 | 6144 | 0 | 3693 | 3694 |
| b4096_shift5 | 4096 | 5 | 3192 | 3193 |
| b1024_shift7 | 1024 | 7 | 4336 | 4337 |
| b6144_shift2 | 6144 | 2 | 5078 | 5079 |

Each accepted word must read back as written with no reg_error, its 4096 tone words must equal the model's, the model must show no overflow over the run, the peak must lie between 0.97 A and 1.03 A / sqrt(1 - ab/4) and inside 15 bits, and the tone frequency must be within half an FFT bin (36.6 kHz) of f_ref acos(1 - ab/2) / 2π. Each refused write must raise reg_error, leave the read-back unchanged and leave the running tone equal to the held one. Every failed check adds one to `failures`, and the run counts as one case. `tests/test_tone.py` runs the same testbench, and feeds the check a failed write, a changed tone word, a mismatch count and a dump cut short, each of which must fail.

The refused-word check can fail. In a scratch copy of the project, outside the repository, with the register's tone check loosened back to the ideal biquad's b < 2^(16 + shift) and the amplitude allowed one above its entry (`rtl/control_registers.sv` only), the tone word run gave 21 failed checks: each of the six refused amplitudes raised no reg_error and read back as written, 0x8BEF was accepted in four of the six runs, and the running tone left the held one on 292 clocks. The cocotb case register_writes_out_of_range_refused failed 2 of its 32 checks in the same copy (the amplitude one above the bound was taken). Both were run with the bench's own commands on the two parts alone, outside signoff.

## Cases

Unless a case says otherwise the oscillator has a band step of 2.5 % at -2.0 GHz/V, the target 4.8 GHz lies 0.2 of a step above band 4 at vmid, and the filter starts at vmid. The band cases use a 4 % step at -0.97 GHz/V, as at slow_hot.

| Case | Plant | Checks |
|---|---|---|
| band_target_0p3_above_band_5 (and below) | target 0.3 of a step faster (slower) than band 5 | the nearest band is kept, lock within 25 us, vctrl inside 0.15 to 0.40 V, lock held 256 cycles, no cal_fail |
| band_target_0p4_above_band_9 (and below) | 0.4 of a step from band 9 | as above |
| band_target_0p9_above_band_12 (and below) | 0.9 of a step from band 12, so the neighbour is nearer | as above |
| n11_band_range_just_meets_3g3 | bands span 3.298 to 4.902 GHz over the window, N = 11 | lock within the window, the kept band among the nearest at the header step the logic chose (two counts of quantisation), p holds 11, the logic's icp pick against the rule |
| n16_band_range_just_meets_4g9 | the same bands, N = 16 | as above |
| target_above_range_raises_cal_fail | bands span 3.0 to 4.2 GHz | cal_fail, and neither lock nor ready |
| target_below_range_raises_cal_fail | bands span 5.6 to 6.8 GHz | as above |
| lock_timeout_on_both_bands_raises_cal_fail | the pump never fires | both bands around the target are tried, then cal_fail, and neither lock nor ready |
| filter_starts_at_0v | vctrl at 0 V, slewing at 0.45 V/us | the nearest band is kept and the loop locks |
| gain_table_low_end | D of 35.5 | CAL_COUNT within two counts of the ideal, the logic's icp and cal_fail equal to `icp_code_from_counts` at its own three counts, code 14 or 15, lock |
| gain_table_high_end | D of 243.4 | as above, code 0 |
| gain_beyond_table_slow_ring | D of 24 | the logic's icp and cal_fail by the same rule, cal_fail set |
| gain_beyond_table_fast_ring | D of 270 | as above |
| gain_slow_hot_count_one_off | a bent slow_hot ring: chord 1.15 GHz/V, bend 1.25 GHz/V^2, target 0.45 of a 4 % step above band 6, so the lock point sits 0.07 V below vmid at 1.32 GHz/V | as the table cases, CAL_COUNT within 5 % of the ideal, and with each of the three counts one off in turn the rule's code gives a loop gain, at the plant's own lock point slope, within 0.75 to 1.33 of the design gain |
| gain_fast_cold_count_one_off | a fast_cold ring bent the other way: chord 2.77 GHz/V, bend -13.7 GHz/V^2, a 6 % band step and vmid 2.3 % below the target in band 8, so the lock point sits 56 mV below vmid at 1.24 GHz/V | as gain_slow_hot_count_one_off. With the slope after one Newton step the model's rule gives code 4 and a loop gain of 0.72 on these counts |
| test_mode_1mhz_tone_holds_lock | test mode, 1 MHz tone, 65536 cycles | lock held, no loss_of_lock, p within 15 to 18 in every period |
| test_mode_20mhz_tone_holds_lock | 20 MHz tone | as above |
| tone_switch_and_return_to_mission | after ready: 1 MHz, 20 MHz and 1 MHz tones for 4096 cycles each, then mission mode | the MASH moves p after each switch, p back at 16 in mission mode, lock held throughout |
| test_mode_slip_flagged_without_restart | test mode, pump stopped, oscillator 0.5 % fast | loss_of_lock within 1.4 us, lock cleared, no restart of the band search, band kept, CLEAR clears loss_of_lock, every captured p within 8 to 31 and a launched word |
| mission_slip_restarts_band_search | mission mode, pump stopped, oscillator 0.5 % slow | loss_of_lock within 1.4 us, lock cleared, cal raised within 64 cycles |
| mission_feedback_edge_swept_50ps | a leak current steps the static error from -50 to +50 ps in 21 steps of 160 cycles | edges reach 45 ps either side, lock held, no loss_of_lock |
| reference_stopped_drops_lock | reference stopped after ready, then back after 64 periods | lock falls within 1 us, loss_of_lock and a restart when the reference returns, ready again |
| trim_offset_at_high_end | comparator offset +14.5 %, d0 = 50.2 % | direct and swapped codes within one code of their crossings, applied code the mean of the two, legs carry the applied code, trimmed duty within 1 % of 50 % |
| trim_offset_at_low_end | offset -14.5 % | as above |
| trim_offset_beyond_raises_dcc_fail | offset +16 % | dcc_fail |
| n_change_restarts_and_relocks | N written from 16 to 15 after ready | restart, lock cleared, then lock in the band nearest 4.5 GHz with p at 15 |
| band_and_icp_overrides_skip_the_search | band and icp overrides set before the search | the loop closes in the override band alone, icp follows OVERRIDE, lock |
| register_write_and_read_back | every rw register with two values, then its reset value | read-back equal, band and icp follow OVERRIDE when the overrides are set, STATUS reports them, no reg_error |
| register_writes_out_of_range_refused | after ready: N = 10 and 17 in mission mode, test mode with N = 15, tone 0 digits with b = -1, tone 1 digits with ab = 4.02 and with ab = 3.99 (0x8BEF), the tone 1 amplitude one above its bound | reg_error, the register unchanged, CLEAR clears reg_error, lock held, p, band and icp unchanged; the tone 1 amplitude at its bound (7392) is accepted |
| coarse_n16_slow_30permille_hr11, coarse_n16_slow_100permille_hr11 | N = 16, band 0 at vmid 3 % (10 %) slower than the target, 4 % bands at -0.97 GHz/V | hr steps to 11 and the search repeats, lock within the window in a band among the nearest at hr 11, STATUS reports hr, no cal_fail |
| coarse_n16_fast_30permille_hr01, coarse_n16_fast_100permille_hr01 | band 15 3 % (10 %) faster than the target | hr steps to 01, as above |
| coarse_n11_slow_30permille_hr11 and the other three at N = 11 | the same at 3.3 GHz | as above |
| coarse_n16_slow_15permille_hr10, coarse_n11_fast_15permille_hr10 | the end band within 1.5 % (four counts) | hr stays at 10, lock in the end band |
| coarse_n16_slow_200permille_fails | band 0 20 % slow, so one step leaves it 10 % slow | cal_fail with hr at 11, no ready |
| dead_pump_5e-4_fast_never_ready, dead_pump_20e-4_slow_never_ready, dead_pump_30e-4_fast_never_ready | pump never fires, band 5 at vmid 0.05 % fast, 0.2 % slow and 0.3 % fast of the target | ready never rises, cal_fail set and held |
| band_override_refused_while_closed, hr_override_refused_while_closed, icp_override_refused_while_closed | after ready in mission mode: OVERRIDE with a new band, hr or icp, then CONTROL with that override enabled | each write raises reg_error and leaves the register, the output and its STATUS field unchanged, lock held |
| test_mode_relock_at_static_errors | after ready, test mode with the 1 MHz tone; at a static error of -50, 0 and +50 ps (a leak current) the loop is slipped open until lock falls, then closed again | lock re-acquired at each error with the tone running again, lock held 1024 cycles, exactly one feedback edge in every reference cycle while locked (the logic's own `edges`), the logic's icp pick against the rule, every captured p a launched word |

Note that each window's count can be one clk4 edge above or below its true value, so the difference can read up to two counts from the ideal. With the 512-cycle window that is 4.0 % of D at slow_hot. At N = 16 code 15 belongs to D = 34 and 35, so the low-end case sits at 35.5, where every possible reading stays inside the table, and it accepts code 14 or 15.

The edge sweep in mission mode holds lock through a static error of 50 ps either way, but it cannot fail when the Gray sample is moved to the rising reference edge, because the hold rule tolerates one crossing of the sample point. The relock case can. With the tone on, the MASH moves each feedback edge by up to 220 ps, so a sample at the rising edge sees some cycles with no edge and some with two. In a scratch copy of the logic with the sample moved to the rising edge of ref_clk (`rtl/feedback_counter.sv` only), test_mode_relock_at_static_errors failed its edge check (cycles with 0 and 2 edges while locked), and mission_feedback_edge_swept_50ps still passed. That run used the cocotb runner on the two cases alone, outside signoff.

The bench counts one failure for every failed check, one for a case that left no record (a crash, a time-out or a simulator that stopped), and one for a case that the simulator failed without a failed check. `tests/test_logic_tally.py` covers that count.

## Results

From `signoff sim signoff/altone.toml logic --corner typical` at commit 8059dee (RTL in Icarus 13 against the stand-ins above, no circuit simulation), the run with the tone word bound and its boundary words. A run at 329cf2e, with the same RTL and testbenches, gave the same figures and 168.7 CPU seconds. The case figures below are from eea0fc3 and were the same in this run.

With the second Newton step in the calibration and the case gain_fast_cold_count_one_off, the run at commit f8c8fb9 gave failures 0 over 51 cases, the same tone figures and 208.3 CPU seconds, and gain_slow_hot_count_one_off kept its counts and code 6.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 50 (49 cocotb cases and the tone word run) |
| tone_samples, tone_mismatch_bits, tone_sfdr_db | 65536, 0, 71.99 dB |
| cpu_s, tone streams and tone words included | 169.1 |

| Boundary word | Amplitude | Peak | Frequency | Programmed |
|---|---|---|---|---|
| 1 MHz (b 230, shift 5) | 14587 | 14589 | 0.9999 MHz | 1.0001 MHz |
| 20 MHz (b 2832, shift 0) | 7392 | 7557 | 19.9966 MHz | 19.9966 MHz |
| b 6144, shift 0 | 3693 | 3882 | 29.7157 MHz | 29.7159 MHz |
| b 4096, shift 5 | 3192 | 3196 | 4.2214 MHz | 4.2216 MHz |
| b 1024, shift 7 | 4336 | 4337 | 1.0552 MHz | 1.0551 MHz |
| b 6144, shift 2 | 5078 | 5140 | 14.6772 MHz | 14.6770 MHz |

Every refused write in that run raised reg_error, kept its register and left the running tone equal to the held one. The tone word run adds about 26000 ref_clk cycles of a small testbench, 2.3 CPU seconds in vvp and 4.7 in the Python check, measured on their own.

The results at eea0fc3, before the bound, were failures 0 over 49 cases and cpu_s 194.3, with the fault run below sharing the core.

| Case | Figure |
|---|---|
| band cases, filter_starts_at_0v | lock 11.55 us after reset |
| n11_band_range_just_meets_3g3 | hr 01, lock 15.02 us after reset at vctrl 0.253 V, counts 1422, 1399 and 1376, icp 6 |
| n16_band_range_just_meets_4g9 | hr 10, counts 2065, 2040 and 2015, icp 9 |
| gain_table_low_end | D = 35 (ideal 35.5), code 14 |
| gain_table_high_end | D = 244 (ideal 243.4), code 0 |
| gain_beyond_table_slow_ring, gain_beyond_table_fast_ring | D = 24, code 15 and D = 269, code 0, both with cal_fail |
| gain_slow_hot_count_one_off | counts 2043, 2012 and 1985, D = 58 (ideal 58.88), code 6, lock at 0.207 V |
| gain_fast_cold_count_one_off | counts 2050, 2000 and 1908, D = 142 (ideal 141.98), code 6, lock 11.75 us after reset at 0.219 V (commit f8c8fb9) |
| test_mode_1mhz_tone_holds_lock | words 15, 16, 17, 18 seen 956, 2032, 1106 and 2 times, edges -214 to +219 ps |
| test_mode_20mhz_tone_holds_lock | words seen 940, 2067, 1085 and 4 times, edges -213 to +213 ps |
| test_mode_slip_flagged_without_restart | flagged 0.938 us after the slip began |
| mission_slip_restarts_band_search | flagged 1.013 us after the slip began |
| mission_feedback_edge_swept_50ps | edges from -57.4 to +50.7 ps |
| reference_stopped_drops_lock | lock fell 134 ns after the last reference edge |
| n_change_restarts_and_relocks | lock 11.74 us after the write, vctrl 0.298 V |
| band_and_icp_overrides_skip_the_search | lock 7.19 us after reset |
| trim_offset_at_high_end | direct 14, swapped -15, applied 0 |
| trim_offset_at_low_end | direct -15, swapped 14, applied 0 |
| coarse cases, 3 % and 10 % | hr stepped as expected, lock 14.15 to 16.09 us after reset at vctrl 0.182 to 0.357 V |
| coarse cases within 1.5 % | hr 10, lock 10.68 and 11.55 us after reset |
| dead-pump cases at 0.05 %, 0.2 % and 0.3 % | lock rose three times in each, cal_fail at 41.36, 29.58 and 26.51 us, READY never |
| test_mode_relock_at_static_errors | relocked at each error, edges -256 to +169, -206 to +219 and -156 to +269 ps with the tone |

The deliberate fault `tests/faults/lock_window_cleared.patch` clears the lock detector's edge difference at every window end. Applied to a copy of the project at eea0fc3 and run with `signoff sim signoff/altone.toml logic --corner typical`, it gave `failures = 14` over 49 cases in 6 of them: neither slip case saw loss_of_lock within 1.4 us, no dead-pump case raised cal_fail (the proof never failed), and the relock case could not drop lock. That run printed cpu_s = 215.4.

The logic bench, the reset test and this fault together took 409.8 CPU seconds (6.8 minutes) at eea0fc3 against their line of 5 minutes in the architecture's budget. The fault and the reset test were not run again at 8059dee. The logic bench alone took 169.1 CPU seconds there with the core to itself, so the three remain over the line. The proof of lock adds 13.7 us of simulated time to every case that waits for READY.

## Reset test

`benches/reset.tcl` compiles `tb/reset_tb.sv` with the logic and prints `unknown_outputs`, the number of output ports that held X or Z at any check. `reset` rises from X, so every asynchronous reset sees an edge. The register port, `cmp`, fb_clk and clk4 are X. Only ref_clk toggles. fb_clk and clk4 give no edge and sit at an undefined level throughout, as from a divider that has not yet started, although in the product `start` falls when the reset synchroniser releases and the ring runs through the precharge.

The outputs are checked once after eight cycles in reset. Then reset is released with the register port idle (reg_write low, reg_address at STATUS) while `cmp` stays X, because the comparator has not been clocked yet, and the outputs are checked on each of the next 100 cycles, inside the precharge. `tests/test_reset_tb.py` runs the testbench on a stand-in that leaves one output unreset, and on one that passes `cmp` to an output, and expects each counted once.

From `signoff sim signoff/altone.toml reset --corner typical` at commit 68b3baa: 18 outputs checked (hr added), `unknown_outputs = 0`, 0.1 s of CPU.

## Limits of the stand-ins

- The oscillator is linear in vctrl inside every band, except for the bent slow_hot ring of one gain case, whose bend is taken at the mean vctrl of each feedback period. Only the pump's rails at 0 V and the supply limit its range.
- A header step scales every band by the same ratio at once, with no settling.
- clk4 is taken at a quarter of the oscillator at every N. In the divider the second cell's output swallows edges when N is not a multiple of 4, which these cases do not model.
- The sensor's duty steps are equal, and the comparator has no noise or hysteresis.
- The loop is a phase-domain model. It has no reset pulse, no pump mismatch other than the leak current, and no noise.
