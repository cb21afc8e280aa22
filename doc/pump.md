# Phase detector, charge pump and loop filter

The detector compares rising edges of ref and fb and drives a current-steering pump. The pump's idle current flows into `dump`, which a unity-gain amplifier holds at the pump output, so each branch sees the same drain voltage whether it is switched to the filter or not. A leading reference asserts UP, which switches the sink to the filter and lowers vctrl, because the oscillator runs faster as vctrl falls. All blocks are hand-written ASAP7 transistors, and the filter is ideal R and C scaled by rscale and cscale.

| File | Subcircuit ports | Transistors |
|---|---|---|
| blocks/pfd.sp | pfd ref fb up upb dn dnb vdd vss | 92 |
| blocks/cp.sp | cp up upb dn dnb cal vmid ibias icp0 icp1 icp2 out dump amp_in vdd vss | 90 |
| blocks/cp_amp.sp | cp_amp inp out ibias vdd vss | 12 |
| blocks/lpf.sp | lpf in out vss | none (5 R and C) |

The pump's `amp_in` port must be wired to the amplifier's `inp`. In normal operation `amp_in` follows `out`, and while `cal` is high it is switched to vmid. If the amplifier took `out` directly, it would follow its own output during calibration and vctrl would not be defined.

## Detector

Each side is the six-NAND edge-triggered flip-flop with its data input tied high, so a rising edge on ref sets UP and one on fb sets DN. A NAND of the two outputs clears both through four inverters, two of them stacked single-fin devices, which delay the clear by 51 ps at typical. Both pump branches are therefore fully on before they are cleared, and the detector has no dead zone.

Each output is made twice. The true output passes two inverters, and the complement passes one inverter and an always-on pass gate, so both edges arrive within a few ps. The up drivers pull up with 4 fins and down with 2 and the dn drivers the reverse, so each steering pair crosses with both switches conducting.

| Figure (scratch detector deck, 8-fin switch loads) | typical | slow_hot | fast_cold |
|---|---|---|---|
| ref to up rising (ps) | 33.4 | 44.4 | 26.0 |
| ref to upb falling (ps) | 35.8 | 47.3 | 28.3 |
| fb to dn rising (ps) | 36.3 | 48.1 | 28.5 |
| fb to dnb falling (ps) | 30.9 | 41.1 | 24.1 |
| reset delay, both outputs high to clear (ps) | 51 | 71 | 38 |
| up pulse at zero skew (ps) | 90 | 122 | 69 |

## Pump

The pump receives 10 uA from the bias in a diode, which feeds a PMOS reference. The source branch is a plain mirror of that reference and sets Icp. Icp is 15 uA plus 5 uA a code step, from a 15 uA base segment and segments of 5, 10 and 20 uA for icp0, icp1 and icp2. Every current device is a stack of three, and the segments are switched at their gates so that no switch sits in the current path.

The sink gates are driven by an error amplifier. A replica of one source unit and one sink unit, joined through copies of the steering switches, is held at the voltage of `out`, so the sink matches the source wherever vctrl sits in its window. The error amplifier is compensated by 0.2 pF and 10 k between its output and the replica node. It follows a 0.25 V step of `out` in 12 ns at typical and 18 ns at slow_hot, which is ample because vctrl moves slowly.

While `cal` is high both gate buses are pulled off, `dump` is shorted to `out`, and the amplifier's input is switched to vmid. The amplifier alone then sets the filter to vmid. The replica loop keeps running, so the sink is ready when `cal` falls.

| Icp (uA), schematic, scratch DC deck, code 3 | out = 0.15 V | 0.275 V | 0.40 V |
|---|---|---|---|
| typical, UP (sink) | 30.08 | 29.96 | 29.09 |
| typical, DN (source) | 29.84 | 29.66 | 29.06 |
| slow_hot, UP / DN | 31.94 / 32.42 | 32.47 / 32.12 | 31.60 / 31.20 |
| fast_cold, UP / DN | 32.55 / 32.11 | 32.41 / 31.96 | 31.32 / 31.25 |

At code 0 the two currents agree within 1.4% and at code 7 within 2% over the window at typical and fast_cold. At code 7 and slow_hot the sink is 5.5% low at 0.15 V, where its switch and stack run out of headroom at 53 uA. The absolute current follows the bias, which is 7% high at slow_hot.

## Amplifier

`cp_amp` is a five-transistor amplifier with a pmos_slvt input pair of 16 fins a side in weak inversion, a 20 uA tail mirrored from its 10 uA input, and a stacked nmos_slvt mirror load. Its inverting input is tied to its output. A 0.5 pF capacitor on the output sets the dominant pole and absorbs the pump charge that lands on `dump`. The amplifier can source or sink 20 uA.

| Output less input (mV), scratch deck, 10 uA bias | 0.10 V | 0.15 V | 0.275 V | 0.40 V | 0.45 V |
|---|---|---|---|---|---|
| typical | 16.1 | 6.3 | -1.8 | -7.0 | -9.1 |
| slow_hot | 40.4 | 16.2 | -3.5 | -10.1 | -12.4 |
| fast_cold | 8.7 | 4.5 | -1.6 | -6.9 | -9.0 |

## Filter

`lpf` holds C2 (0.3 pF) from `in` to vss, R1 (8.5 k) and C1 (15 pF) in series from `in` to vss, and R3 (5 k) from `in` to `out` with C3 (0.1 pF) on `out`. C3 keeps its full value because the fine header's gate adds only a few fF.

## Check at lock

`benches/pfdcp_check.sp` holds the detector, pump, amplifier, filter and bias, with ref and fb from kit inverters driven by 20 ps edges, icp = 3, and the fine and main header gates as loads. It presets the filter to 0.275 V and runs 14 reference cycles at each skew, measuring the charge into the filter over the last 10. A last run starts from an empty filter with the clocks stopped and raises `cal`. It is a plain ngspice deck. Run it from a folder with a `.spiceinit` that loads the BSIM-CMG OSDI model and with the kit inverter converted for the OSDI models:

```
tclsh benches/kit_cells.tcl kit_cells.sp INVx1_ASAP7_75t_R
ngspice -b path/to/benches/pfdcp_check.sp
```

Results at typical (schematic). Skew is the fb edge less the ref edge, so a positive skew means the reference leads.

| Skew (ps) | -100 | -20 | -10 | -5 | 0 | 5 | 10 | 20 | 100 |
|---|---|---|---|---|---|---|---|---|---|
| charge a cycle (fC) | 2.779 | 0.408 | 0.119 | -0.025 | -0.171 | -0.317 | -0.454 | -0.741 | -3.113 |

- A leading reference takes charge from the filter and lowers vctrl.
- The gain is 29.3 fC/ns between -5 and 5 ps and 29.5 fC/ns between -100 and 100 ps, so there is no dead zone.
- The charge is zero at a skew of -5.9 ps, which is the static phase error we expect from the detector and pump. slow_hot gives -6.5 ps and fast_cold -4.5 ps (skews of -10, 0 and 10 ps only).
- The reset pulse is 89 ps on UP and 84 ps on DN at typical, 121 and 114 ps at slow_hot, and 68 and 65 ps at fast_cold.
- Power at typical is 125 uW: bias 58.8, detector 2.8, pump 35.4 and amplifier 27.8 uW. It is 127 uW at slow_hot and 141 uW at fast_cold.
- With `cal` high, vctrl reaches vmid from 0 V as in the table below. The filter's own R1 C1 of 128 ns alone needs 0.34 us for 20 mV and 0.51 us for 5 mV, and the amplifier's output resistance and its 20 uA limit add the rest. At slow_hot vctrl ends 5.8 mV below vmid, mostly the amplifier's offset there.

| cal from an empty filter | typical | slow_hot | fast_cold |
|---|---|---|---|
| vmid (V) | 0.276 | 0.262 | 0.290 |
| within 20 mV (us) | 0.38 | 0.58 | 0.25 |
| within 5 mV (us) | 0.76 | not reached in 1.2 us | 0.49 |

The whole deck takes about 23 minutes of CPU at typical on this machine. Mismatch is not applied.
