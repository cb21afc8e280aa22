# Phase detector, charge pump and loop filter

The detector compares rising edges of ref and fb and drives a current-steering pump. The pump's idle current flows into `dump`, which a unity-gain amplifier holds at the pump output, so each branch sees the same drain voltage whether it is switched to the filter or not. A leading reference asserts UP, which switches the sink to the filter and lowers vctrl, because the oscillator runs faster as vctrl falls. All blocks are hand-written ASAP7 transistors, and the filter is ideal R and C scaled by rscale and cscale.

| File | Subcircuit ports | Transistors |
|---|---|---|
| blocks/pfd.sp | pfd ref fb up upb dn dnb vdd vss | 92 |
| blocks/cp.sp | cp up upb dn dnb cal vmid ibias icp0 icp1 icp2 icp3 out dump amp_in vdd vss | 104 |
| blocks/cp_amp.sp | cp_amp inp out ibias vdd vss | 29 |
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

The pump receives 10 uA from the bias in a diode, which feeds a PMOS reference. The source branch is a plain mirror of that reference and sets Icp. Icp is 15 uA plus 5 uA a code step, from a 15 uA base segment and segments of 5, 10, 20 and 40 uA for icp0 to icp3, so the codes run from 15 to 90 uA. Every current device is a stack of three at the same density (5 uA for 12 fins), and the segments are switched at their gates so that no switch sits in the current path.

The sink gates are driven by an error amplifier. A replica of one source unit and one sink unit, joined through copies of the steering switches, is held at the voltage of `out`, so the sink matches the source wherever vctrl sits in its window. The error amplifier is compensated by 0.2 pF and 10 k between its output and the replica node.

The steering switches are 18-fin slvt devices and their copies in the replica have one fin, so at code 15 a copy carries the same current a fin as its switch. The replica then sets the sinks' drain voltage exactly at the largest code, where the drop across the switches is largest. At 0.15 V and slow_hot the sinks are then out of saturation, and the error amplifier raises their gates until the currents match. At lower codes the real switches drop less than their copies, so the segments have more headroom than the replica and the currents still match within a few percent.

While `cal` is high both gate buses are pulled off, `dump` is shorted to `out`, and the amplifier's input is switched to vmid. The amplifier alone then sets the filter to vmid. The short is outside the amplifier's loop, so its resistance adds to the amplifier's output resistance when the filter draws current after a kv step. Its NMOS half has 96 fins because the PMOS half conducts little near 0.2 V. With `cal` low the short sees `dump` at `out` and leaks next to nothing. The replica loop keeps running during `cal`, so the sink is ready when `cal` falls.

### Currents

From the `pump` bench (`signoff sim signoff/altone.toml pump --corner NAME`), schematic. `out` and `dump` are held at the same voltage by two sources, UP is on, and the sink current is read at `out` and the idle source current at `dump`.

| Code 15, sink / source (uA) | out = 0.15 V | 0.27 V | 0.40 V | worst mismatch, 0.15 to 0.40 V |
|---|---|---|---|---|
| typical | 89.98 / 90.33 | 89.07 / 89.44 | 86.88 / 87.27 | 0.44% |
| slow_hot | 97.36 / 97.65 | 96.21 / 96.54 | 93.03 / 93.37 | 0.37% |
| fast_cold | 97.25 / 97.60 | 96.36 / 96.72 | 93.48 / 93.85 | 0.40% |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal Icp (uA) | 15 | 20 | 25 | 30 | 35 | 40 | 45 | 50 | 55 | 60 | 65 | 70 | 75 | 80 | 85 | 90 |
| typical (uA) | 15.04 | 20.03 | 25.01 | 30.00 | 34.95 | 39.92 | 44.87 | 49.83 | 54.75 | 59.69 | 64.62 | 69.55 | 74.45 | 79.37 | 84.28 | 89.19 |
| slow_hot (uA) | 16.63 | 22.01 | 27.37 | 32.75 | 38.05 | 43.41 | 48.73 | 54.10 | 59.28 | 64.63 | 69.90 | 75.24 | 80.42 | 85.75 | 90.98 | 96.30 |
| fast_cold (uA) | 16.25 | 21.65 | 27.03 | 32.42 | 37.79 | 43.16 | 48.52 | 53.88 | 59.20 | 64.54 | 69.87 | 75.21 | 80.51 | 85.83 | 91.14 | 96.45 |

Each code's current is the mean of sink and source at 0.275 V. Every code is monotonic, with steps of 4.9 to 5.4 uA. At typical every code is within 1% of 15 + 5 code uA. At slow_hot and fast_cold the currents are 7% high because the bias's own current is 7% high there, and the pump follows it. At code 3 and slow_hot the sink is 3.3% above the source at 0.15 V (scratch DC deck), which is the worst of the lower codes.

At the crossed corners the pump's current moves much further, because the constant-gm bias sets it as 1/R^2 and by mobility. The failure note "Pump current follows the bias at the crossed corners" gives the figures. The gain calibration measures Kvco/N only, so this error goes straight into the loop gain.

## Amplifier

`cp_amp` is a two-stage amplifier in unity gain. The first stage is a pmos_slvt pair, each side a stack of three 16-fin devices in weak inversion, with a 20 uA tail and a stacked nmos_slvt mirror load. The second stage is an nmos_slvt sink of the mirror load's density at 60 uA with a stacked pmos_lvt source, so the first stage's output rests at the diode's voltage and the offset stays flat as the output moves. It is compensated by 1 pF in series with 3 k from the output back to the first stage. A 0.5 pF capacitor on the output absorbs the pump charge that lands on `dump`. The amplifier draws 110 uA from vdd besides its 10 uA input (77 uW at typical).

The second stage's 60 uA sets the output resistance that R1 sees in calibration. With 20 or 30 uA the amplifier held the offset step but left vctrl settling too slowly (failure note "vctrl settled too slowly after a kv step").

| Output less input (mV), normal mode, scratch DC deck | 0.10 V | 0.15 V | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|---|---|---|---|---|
| typical | 2.13 | 0.26 | 0.11 | 0.11 | 0.13 | 0.18 | 0.31 | 0.58 |
| slow_hot | 11.6 | 1.83 | 0.39 | 0.23 | 0.26 | 0.40 | 0.67 | 1.06 |

With detector-like pulses of 90 ps at 300 MHz and code 15 (scratch deck, kit inverters, `out` held), `dump` stays within 0.3 to 2.0 mV of `out` on average and within 3.8 mV at its peak at 0.15 and 0.40 V, at typical and slow_hot. The first build's amplifier on the same pump left 4 to 10 mV.

## Gain calibration

The calibration holds vctrl at vmid + 60 mV and then at vmid - 60 mV (vmid is described in the Bias note). Two things in the pump decide how well the ring sees the assumed step. The amplifier's offset must not change between the two levels, and vctrl must settle before each count window opens, which the logic waits 64 reference cycles (213 ns) for.

The `pump` bench measures both with `cal` high, the pump, filter and bias on transistors, and the ring's header devices (the 20-fin fine device on vctrl and the two 600-fin main devices on vbh) as load. The offset is vctrl less vmid at an operating point at each level. The settling run starts at vmid + 60 mV, steps kv to vmid - 60 mV (the larger of the two steps), and takes the last time vctrl leaves a 1 mV band around its final value.

| Figure, `pump` bench, schematic | typical | slow_hot | fast_cold |
|---|---|---|---|
| vctrl at kv0 / kv1 (V) | 0.3350 / 0.2150 | 0.3184 / 0.2044 | 0.3518 / 0.2258 |
| step between the levels (mV) | 120.0 | 114.0 | 126.0 |
| offset at kv0 / kv1 (mV) | 0.15 / 0.09 | 0.26 / 0.24 | 0.15 / 0.09 |
| offset step (mV) | 0.06 | 0.02 | 0.06 |
| settling within 1 mV after the step (ns) | 50 | 161 | 30 |
| CPU (s) | 30.8 | 31.4 | 33.8 |

The step follows the supply, as the Bias note explains under vmid, so the model must take the measured step at each corner rather than 120 mV. At slow_hot the settling leaves 52 ns of the 213 ns wait. The filter's R1 C1 (184 ns at slow_hot) is charged through the amplifier's output resistance and the short, and their sum is what sets the settling. The first build's amplifier moved its offset by 13 mV between the levels.

From an empty filter with `cal` high and kv = 00, vctrl comes within 1 mV of vmid in 9, 142 and 7 ns at typical, slow_hot and fast_cold (scratch transient deck, the same blocks and loads). The amplifier holds `in` of the filter while C1 charges through R1 behind it, so vctrl is at vmid long before C1 is. The first build took 0.76 us at typical to come within 5 mV. This deck stopped on a tiny time step at typical and fast_cold with a 2 ns largest step and ran with 0.2 ns.

### Crossed corners and wire loads

The same bench at the crossed corners and with the wire loads doubled (`--at cwire=0.3e-15`), schematic:

| Run | worst mismatch, code 15 | offset step (mV) | step (mV) | settling (ns) |
|---|---|---|---|---|
| slow_hot at -40 C | 0.78% | 0.03 | 114.0 | 70 |
| fast_cold at 125 C and 0.665 V | 0.21% | 0.11 | 114.1 | 66 |
| slow_hot with R and C at 0.8 | 1.64% | 0.90 | 113.1 | 134 |
| fast_cold with R and C at 1.2 | 0.51% | 0.05 | 126.0 | 59 |
| typical, slow_hot, fast_cold with doubled wire loads | 0.44%, 0.37%, 0.40% | 0.06, 0.02, 0.06 | unchanged | 50, 161, 30 |

The currents themselves move from 0.58 to 1.72 times nominal at these crossings, as the failure note on the pump current at the crossed corners records.

### Using the checks in other benches

`benches/pump.tcl` holds `pump_checks {dir header netlist kit}`, which writes two plain ngspice decks into `dir`, runs them side by side, and returns a dict with `mismatch_pct`, `icp_ua` (16 means at 0.275 V), `offset_step_mv`, `step_mv`, `settle_ns` and `cpu_s`. `kit` must hold INVx1_ASAP7_75t_R, TIEHIx1_ASAP7_75t_R and TIELOx1_ASAP7_75t_R. A deck that fails, a missing file or a waveform that has not settled raises an error. The figures come from `model/altone/pump.py`, which `tests/test_pump.py` checks. `benches/pump_bench.tcl` is the `pump` bench that prints them.

## Filter

`lpf` holds C2 (0.3 pF) from `in` to vss, R1 (8.5 k) and C1 (15 pF) in series from `in` to vss, and R3 (5 k) from `in` to `out` with C3 (0.1 pF) on `out`. C3 keeps its full value because the fine header's gate adds only a few fF.

## Check at lock

The figures in this section were made with the first build's pump (8-fin lvt steering switches, three segments) and single-stage amplifier, and have not been run again with the present ones. `benches/pfdcp_check.sp` holds the detector, pump, amplifier, filter and bias, with ref and fb from kit inverters driven by 20 ps edges, icp = 3, and the fine and main header gates as loads. It presets the filter to 0.275 V and runs 14 reference cycles at each skew, measuring the charge into the filter over the last 10. A last run starts from an empty filter with the clocks stopped and raises `cal`. It is a plain ngspice deck. Run it from a folder with a `.spiceinit` that loads the BSIM-CMG OSDI model and with the kit inverter converted for the OSDI models:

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

## In the loop

We ran the loop bench's settling deck at typical by hand with the present bias, pump and amplifier (the deck of commit 7ae584d with the new ports tied off, Icp code 3, 913 s of CPU). It counted 118 locked cycles with a static phase error of -2.5 ps, against 105 cycles and -8.6 ps with the first build's pump and amplifier. The loop bench itself and the ten-cycle transistor runs have not been run with the present blocks.
