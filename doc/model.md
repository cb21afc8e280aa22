# Phase-domain model

The model is a linear phase-domain description of the loop in NumPy and SciPy, under `model/altone/`. It takes one set of parameters that the model bench measures at one corner and gives the loop's bandwidth and phase margin over N, the output phase noise and jitter split by source, the bandwidth that the self-test infers from its two sidebands, and the lock time from reset.

## Loop

The open loop is

    L(s) = Icp |Kvco| Z(s) / (N s) * exp(-s / (2 f_ref))

with Kvco in Hz/V, Z(s) the control voltage per pump current of the exact network (R1, C1, C2, R3, C3 at the corner), and half a reference period of delay for the detector's sampling. The closed-loop phase transfer is T = L / (1 + L). The bandwidth is the highest frequency at which |T| is still 1/sqrt(2), and the phase margin is 180 degrees plus the phase of L where |L| = 1. The phase of L is summed from its factors, so it never wraps.

We compute both at every mission N from 11 to 16. At each N the pump current is the measured current at the code that the gain calibration picks from its three counts at vmid - 60 mV, vmid and vmid + 60 mV (`altone.calibration.icp_code_from_counts`, the logic's rule). Where the bench measured Kvco and the counts at that N in its own band (`per_n`), those serve. Elsewhere the values at the lock point (N = 16) stand in, moved by the difference of the two target counts (128 N) so that the rule sees the same chord, curvature and lock point, and `bandwidth_n_measured` counts the ratios that had their own measurement.

Where the parameters hold the pump currents of a mismatch seed run at the picked code (`icp_seeds_a`), the bandwidth and margin over N are computed again with every pump current scaled to the seed run's mean less and plus three sigma. `bandwidth_3sigma_mhz` is whichever of the lowest (at the low extreme) and the highest (at the high extreme) lies nearer its limit, and `phase_margin_3sigma_deg` the smallest margin of both.

The bandwidth row has a lower and an upper limit (4 and 14 MHz), so `bandwidth_mhz` is whichever of the lowest and highest bandwidth over N lies nearer its own limit, measured in MHz (the lowest on a tie). Both ends are printed as well. The phase margin row takes the smallest margin over N.

## Noise sources

Every source is referred to the output phase at fvco_hz, as a one-sided density S(f) in rad^2/Hz, with L(f) = S(f) / 2. With E = 1 / (1 + L):

| Source | Density | Transfer to the output |
|---|---|---|
| reference | stated: -150 dBc/Hz far out, -130 dBc/Hz at 10 kHz, 1/f between | N^2 \|T\|^2 |
| divider and detector | white floor referred to the detector input, measured | N^2 \|T\|^2 |
| pump | output current noise at lock, weighted by the reset pulse's duty, measured | (2 pi N / Icp)^2 \|T\|^2 |
| R1, R3 | 4kTR at the corner's temperature | \|H_R(f)\|^2 (Kvco / f)^2 \|E\|^2 |
| vbh | vbh voltage noise, measured | (Kvbh / f)^2 \|E\|^2 |
| ring | free-running phase noise from the impulse sensitivity | \|E\|^2 |

H_R is the control voltage per volt of a source in series with the resistor, with the pump node open. For R1 it is the division of the R1-C1 branch against the rest of the pump node, followed by the R3-C3 pole. For R3 it is the division of C3 against R3 and the pump node's impedance. Kvbh is the measured change of oscillator frequency per volt of vbh.

The reference figures are stated, not measured, because the reference source is outside the IP. The density of 1e-15 + 0.99e-13 (10 kHz / f) meets both stated points.

## Ring phase noise

A charge q injected into a ring node at cycle phase x moves the ring's phase by h(x) q. The bench gives h at 20 to 50 points of the cycle from charge kicks in one transient, and the device noise current into the node at the same points from `.noise` at the cycle's bias points. A noise current i(t) then drives the phase as dphi/dt = h(t) i(t). Each point's density is split into a white part S_w(x) and a flicker part S_e(f, x) by the rule under Parameters. Over the cycle mean < >:

    white:     S_dphi = < h^2 S_w >
    flicker:   S_dphi(f) = < h sqrt(S_e(f)) >^2
    ring:      S_phi(f) = (fvco / fosc)^2 * sum over nodes of count * S_dphi(f) / (2 pi f)^2

The white part diffuses the phase with the mean square of the sensitivity. Flicker is slow against the cycle, so it moves the phase through the mean of h weighted by the noise's own cycle shape. This is the impulse sensitivity function of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee, in its treatment of white noise, 1/f up-conversion and cyclostationary sources), with h = Gamma / q_max. The virtual supply vv has a nearly flat h, so the header's flicker noise into vv is up-converted almost whole. The mean is trapezoidal over the cycle, wrapped from the last point to the first, so the points need not be evenly spaced.

A constant h of 1e13 rad/C and a white 1e-22 A^2/Hz give L(1 MHz) = -99.0 dBc/Hz falling as 1/f^2, which a unit test checks. A sensitivity of zero mean takes up no flicker.

## Jitter

The rms jitter is

    sigma = sqrt(integral of S(f) from 10 kHz to 150 MHz) / (2 pi fvco)

on 4001 log-spaced points. The sources are uncorrelated, so the total is the root sum of squares of the split. Every jitter and phase noise figure is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model prints that beside each such figure.

The ASAP7 cards set no noise parameters, so the flicker noise of every device comes from the BSIM-CMG defaults. Each figure that rests on flicker (pump, vbh, ring and the total) says so. `jitter_flicker_plus10db_ps` repeats the total with the flicker part of every device density ten times larger. The white part of a density is its value at the top of its grid. For a density that falls off at high frequency (vbh behind its filter) this counts part of the thermal plateau as flicker, so the +10 dB figure errs on the high side.

## Self-test bandwidth

The self-test runs at N = 16 with the calibrated pump current. The tone and MASH streams are those of `model/altone/tone.py`, the same reference that the logic must match bit for bit, one tone at a time with its own MASH shift. The modulus p(k) = 16 + y(k) of count k delays feedback edge k by the sum of the earlier y, so the loop sees an input phase in oscillator cycles of Y(k) = sum over j < k of (y(j) - mean y). The MASH's quantisation noise is therefore in the output spectrum.

The loop is sampled at the reference edges. Each edge puts a charge Icp (Y - theta) / (N f_ref) on the pump node, and the filter and the oscillator's phase then run freely for one period:

    x(k + 1) = Phi (x(k) + B q(k)),   Phi = exp(A / f_ref)

with the states C1, pump node, control node and phase. This is a fourth-order recursion, run with `lfilter` over 2^20 samples after 8192 samples of settling.

The output phase and the intended input phase (the tone word over 2^(shift + 19), without quantisation) are both taken through a Blackman-Harris window. The power over the main lobe of each tone (4 bins each side) gives |T| at the tone as the square root of their ratio, and the output's lobe gives the sideband in dBc. The fit then scales the gain of the nominal loop (the filter at R and C of 1.0, 30 uA, -2.0 GHz/V, N = 16) until its |T(20 MHz)| / |T(1 MHz)| equals the measured ratio. The bandwidth of that loop is `bist_bandwidth_mhz`, and `bist_error_pct` is its absolute difference from the model's own bandwidth at N = 16, in percent.

The fit only knows the nominal filter shape, so R and C away from 1.0 leave an error even with perfect sidebands. Over the gain window with the continuous model (`closed_loop` and `infer_bandwidth`, no sampling, no MASH noise):

| R and C | Loop gain | Bandwidth (MHz) | Phase margin (deg) | Inferred (MHz) | Error (%) |
|---|---|---|---|---|---|
| 0.8 | 0.75 | 5.04 | 55.2 | 4.78 | -5.0 |
| 0.8 | 1.0 | 6.34 | 59.4 | 6.18 | -2.6 |
| 0.8 | 1.33 | 8.16 | 62.5 | 8.15 | -0.1 |
| 1.0 | 1.0 | 7.36 | 66.2 | 7.36 | 0.0 |
| 1.2 | 0.75 | 6.55 | 67.6 | 6.30 | -3.9 |
| 1.2 | 1.0 | 9.07 | 66.6 | 8.49 | -6.3 |
| 1.2 | 1.33 | 12.77 | 64.0 | 11.88 | -7.0 |

For the nominal loop the sampled loop's |T| lies 0.1% below the continuous model's at 1 MHz and 3.3% below at 20 MHz, and that difference adds to the self-test's error at every corner.

## Lock time

Lock time from reset is the sum of the sequencer's windows and the loop's settling:

| Step | Reference cycles |
|---|---|
| bias and precharge | 150 |
| band search, four binary windows and the neighbour | 5 x (2 + 256) |
| gain calibration | 2 x (64 + 512) |
| lock detect | 4 x 64 |
| in all | 2848 (9.49 us) |

The loop closes with vctrl at vmid, so it starts with a fractional frequency error of Kvco (vmid - vlock) / fvco and a phase error of up to half a reference period. The settling time is the last time at which the model's error lies more than 1 ps from zero, for the worse sign of the phase error. A frequency error adds the integral of the unit step response to the error. The two-cycle wait before each band window follows the plan's budget of 4.3 us for the band search and must track the sequencer's own parameter. Adding the lock detector's windows after the settling is on the long side, because in the logic they start when the loop closes. The gain calibration's windows are 512 cycles, so that its count difference resolves Kvco/N within 5 % at slow_hot (design note "Control logic", section Gain calibration), and they take 1.71 us more than the 256-cycle windows of the plan's budget. The row is a stretch row (4 us), and the figure is printed as it is.

## Command line

```
python -m altone.model PARAMS.json [--plot PNG] [--table TXT] [--title TEXT] [--samples COUNT]
```

It prints one `name = value` line for each figure, and ends with `model_cpu_s`. Noise figures carry their remark in parentheses after the value. A missing key, a value of the wrong type or shape, a value that is not finite or a loop without a crossing stops it with a message on stderr and a non-zero exit. `--plot` writes the output phase noise by source (a PNG of about 15 kB), `--table` the same as text in dBc/Hz, and `--samples` shortens the self-test's record (at least 2^18).

| Figure | Unit | Meaning |
|---|---|---|
| cal_difference, cal_slope_counts, cal_fail | | chord D of the counts at vmid -+ 60 mV, the rule's slope at its lock point after two Newton steps from vmid, and whether the calibration fails there |
| kvco_over_n_hz_per_v | Hz/V | what the calibration measures, -slope 4 f_ref / (512 x 0.12 V) / N |
| icp_code, icp_ua | , uA | calibrated code at the lock point and its measured current |
| loop_gain_ratio | | Icp R1 \|Kvco\| / N against 30 uA x 8.5 kohm x 2.0 GHz/V / 16 |
| icp_code_count_off_min, _max, loop_gain_ratio_count_off_min, _max | | the rule's pick and the loop gain with one of the three counts one off, lowest and highest gain |
| icp_seeds, icp_seed_sigma_pct | , % | seeds of the pump current run and its sigma against its mean |
| bandwidth_3sigma_min_mhz, _max_mhz, bandwidth_3sigma_mhz, phase_margin_3sigma_deg | MHz, deg | over N with the pump current at the mean less and plus 3 sigma |
| bandwidth_nN_mhz, phase_margin_nN_deg, icp_code_nN | MHz, deg | each mission N |
| bandwidth_min_mhz, bandwidth_max_mhz, bandwidth_mhz | MHz | lowest, highest, and the one nearer its limit |
| phase_margin_deg | deg | smallest over N |
| bandwidth_n_measured, cal_fail_n | | ratios with their own Kvco, ratios where the calibration fails |
| phase_noise_100khz_dbc_hz, _1mhz_, _10mhz_ | dBc/Hz | L(f) of the sum at the output |
| jitter_ps, jitter_SOURCE_ps | ps | total and each source (reference, divider_pfd, pump, filter_r1, filter_r3, vbh, ring) |
| jitter_flicker_plus10db_ps | ps | total with device flicker 10 dB higher |
| bist_sideband_1mhz_dbc, bist_sideband_20mhz_dbc, bist_ratio_db | dBc, dB | output sidebands and the ratio of \|T\| at the two tones |
| bist_bandwidth_mhz, bist_own_bandwidth_mhz | MHz | inferred and the model's own at N = 16 |
| bist_error_pct, bist_error_signed_pct | % | error of the inferred bandwidth, absolute and signed |
| lock_time_us | us | lock from reset |

The Python takes about 10 to 20 s of CPU a corner, most of it in the two tone streams of 2^20 samples.

## Parameters

PARAMS.json is one object. Every value is in SI units, and every noise density is one-sided.

| Key | Type | Meaning |
|---|---|---|
| corner | string | corner name, printed back |
| vdd, temp | number | supply (V) and temperature (C) of the corner |
| rscale, cscale | number | scale of ideal R and C at the corner |
| f_ref_hz | number | reference frequency |
| n | integer | divide ratio of the measured lock point (16) |
| band | integer | band code at the lock point |
| vlock_v | number | control voltage at lock |
| vmid_v | number | vmid, where `cal` holds vctrl before the loop closes |
| fvco_hz | number | oscillator frequency at the lock point, the output frequency of the noise figures |
| kvco_hz_per_v | number | oscillator gain at the lock point, negative |
| cal_counts | [integer, integer] | clk4 counts of the gain calibration over 512 reference cycles at kv = 01 and kv = 10, in that order |
| icp_table_a | 16 numbers | pump current (mean of sink and source) at the lock voltage for codes 0 to 15 |
| pump_noise | {f_hz, psd_a2_per_hz} | pump output current noise at lock, already weighted by the reset pulse's duty |
| filter | {r1, c1, c2, r3, c3} | loop filter values at the corner (ohm, F), scales applied |
| vbh_noise | {f_hz, psd_v2_per_hz} | noise voltage on vbh at the ring's main header |
| vbh_gain_hz_per_v | number | oscillator frequency change per volt of vbh |
| ring | {fosc_hz, nodes} | impulse sensitivity and device noise of the ring, below |
| divider_pfd_floor_dbc_hz | number | white phase noise of divider and detector, referred to the detector input at f_ref |
| per_n | list, optional | `{n, kvco_hz_per_v, cal_counts}` for other mission N, each measured in its own band |

Each entry of `ring.nodes` describes one noise node:

| Key | Type | Meaning |
|---|---|---|
| name | string | node name, such as `outp0` or `vv` |
| count | integer, optional | number of like nodes that this entry stands for (default 1) |
| phase | list of numbers | points of the cycle as fractions in [0, 1), increasing, 20 to 50 of them |
| h_rad_per_c | list of numbers | ring phase shift per injected charge at each point (rad/C), signed |
| noise_f_hz | list of numbers | frequency grid of the device noise, increasing |
| noise_psd_a2_per_hz | list of lists | device noise current into the node, one row a phase point, one column a frequency |

`ring.fosc_hz` is the ring's frequency during the kick run. The ring phase is scaled by fvco_hz over fosc_hz to reach the output.

Every frequency grid must be strictly increasing and positive, and every density must be finite and not negative. A density is interpolated on log scales inside its grid. Below the grid it is continued as 1/f from its lowest point, and above the grid it is held at its highest point. The white part of a density is its value at the highest grid frequency, and the rest is taken as flicker.

A test case built from the typical corner of the present design is `tests/cases/model_typical.json`. Its noise arrays are made-up test inputs, not measurements.

## Files

Each file holds one group of equations, and its docstring states them. The tests under `tests/` check each against known answers.

| File | Holds |
|---|---|
| `loopfilter.py`, `loop_response.py` | the exact filter network, the open loop and the step response |
| `closed_loop.py` | T = L / (1 + L), bandwidth, phase margin, the calibrated loop at each N |
| `noise_transfer.py` | the transfer of each noise source to the output phase |
| `ring_noise.py` | the ring's phase noise from its impulse sensitivity |
| `jitter.py` | the stated reference, the output density by source and its integral |
| `sideband_test.py` | the sampled loop, the self-test sidebands and the gain-only fit |
| `lock_time.py` | the sequencer's windows and the loop's settling |
| `parameters.py`, `model.py` | the parameter file and the command line |

## Figures of the test case

These come from `python -m altone.model tests/cases/model_typical.json` (model, full 2^20 samples). The loop values are those of the present design at typical (30 uA, -2.41 GHz/V, band 4, vlock 0.295 V), but every noise array and the per-N entries are made-up test inputs. The figures show that the model runs end to end and are no estimate of the design. The model bench gives the real figures at each corner.

| Figure | Test case |
|---|---|
| icp code at N = 16, Icp | 2, 24.9 uA |
| loop gain ratio | 1.00 |
| bandwidth over N | 6.69 to 8.11 MHz |
| phase margin, smallest over N | 65.8 deg |
| jitter, total | 1.46 ps |
| jitter by source: reference, divider and detector, pump, R1, R3, vbh, ring | 0.10, 0.06, 0.51, 0.55, 0.44, 0.17, 1.16 ps |
| jitter with flicker 10 dB higher | 2.16 ps |
| sidebands at 1 MHz and 20 MHz | -20.2 and -31.7 dBc |
| self-test bandwidth, model's own | 7.16 MHz, 7.36 MHz |
| self-test error | 2.7 % |
| lock time | 10.14 us |
