# Phase-domain model

The model is a linear phase-domain description of the loop in NumPy and SciPy, under `model/altone/`. It takes one set of parameters that the model bench measures at one corner and gives the loop's bandwidth and phase margin over N, the output phase noise and jitter split by source, the bandwidth that the self-test infers from its two sidebands, and the lock time from reset.

It runs as

```
python -m altone.model PARAMS.json [--plot PNG]
```

and prints one `name = value` line for each figure. A missing key, a value of the wrong type or shape, or a value that is not finite stops it with a message and a non-zero exit.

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
| cal_counts | [integer, integer] | clk4 counts of the gain calibration at kv = 01 and kv = 10, in that order |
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

Every frequency grid must be strictly increasing and positive, and every density must be finite and not negative. A density is interpolated on log scales inside its grid. Below the grid it is continued as 1/f from its lowest point, and above the grid it is held at its highest point. The white part of a density is its value at the highest grid frequency, and the rest is taken as flicker. For a source with a low-pass shape (vbh behind its filter) this counts the plateau as flicker, which overstates the effect of raising flicker by 10 dB.

A test case built from the typical corner of the present design is `tests/cases/model_typical.json`. Its noise arrays are made-up test inputs, not measurements.
