# Phase detector, charge pump and loop filter

The detector compares rising edges of ref and fb and drives a current-steering pump. The pump's idle current flows into `dump`, which a unity-gain amplifier holds at the pump output, so each branch sees the same drain voltage whether it is switched to the filter or not. A leading reference asserts UP, which switches the sink to the filter and lowers vctrl, because the oscillator runs faster as vctrl falls. All blocks are hand-written ASAP7 transistors, and the filter is ideal R and C scaled by rscale and cscale.

| File | Subcircuit ports | Transistors |
|---|---|---|
| blocks/pfd.sp | pfd ref fb up upb dn dnb vdd vss | 92 |
| blocks/cp.sp | cp up upb dn dnb cal vmid ibias icp0 icp1 icp2 icp3 out dump amp_in vdd vss | 89 |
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

The pump receives 10 uA from the bias's vdd/R reference in a diode, whose mirror feeds 30 uA into a PMOS reference. The source branch is a plain mirror of that reference and sets Icp. Icp is 15 uA plus 5 uA a code step at 0.70 V and rscale 1, from a 15 uA base segment and segments of 5, 10, 20 and 40 uA for icp0 to icp3, so the codes run from 15 to 90 uA, and every code follows vdd / R with the bias. Every current device is a stack of two over an ideal source resistor, at 32 fins for each 5 uA: 0.12 V across the resistors of the nmos_lvt input mirror, 0.1 V across those of the pmos_rvt reference, segments and replica source, and 60 mV across those of the nmos_slvt sinks, which must still reach 0.15 V at code 15. The current at code 3 then has a sigma under 2% with mismatch (see the Bias note, section Matching). The source devices are rvt because the segments that are off leak at 125 C. The segments are switched at their gates so that no switch sits in the current path.

The sink gates are driven by an error amplifier. A replica of one source unit and one sink unit, joined through copies of the steering switches, is held at the voltage of `out`, so the sink matches the source wherever vctrl sits in its window. The error amplifier is compensated by 0.2 pF and 10 k between its output and the replica node.

The steering switches are 18-fin slvt devices. The replica units are four segment units wide (20 uA) for matching, and their switch copies have four fins, so at code 15 a copy carries the same current a fin as its switch. The replica then sets the sinks' drain voltage exactly at the largest code, where the drop across the switches is largest. At 0.15 V and slow_hot the sinks are then out of saturation, and the error amplifier raises their gates until the currents match. At lower codes the real switches drop less than their copies, so the segments have more headroom than the replica and the currents still match within a few percent.

While `cal` is high both gate buses are pulled off, `dump` is shorted to `out`, and the amplifier's input is switched to vmid. The amplifier alone then sets the filter to vmid. The short is outside the amplifier's loop, so its resistance adds to the amplifier's output resistance when the filter draws current after a kv step. Its NMOS half has 96 fins because the PMOS half conducts little near 0.2 V. With `cal` low the short sees `dump` at `out` and leaks next to nothing. The replica loop keeps running during `cal`, so the sink is ready when `cal` falls.

### Currents

From the `pump` bench (`signoff sim signoff/altone.toml pump --corner NAME`) at commit 3f4a1b5, scratch runs, schematic. `out` and `dump` are held at the same voltage by two sources, UP is on, and the sink current is read at `out` and the idle source current at `dump`. Each code's current is the mean of sink and source at 0.275 V.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical (uA) | 14.54 | 19.34 | 24.13 | 28.92 | 33.71 | 38.49 | 43.27 | 48.05 | 52.82 | 57.59 | 62.36 | 67.13 | 71.88 | 76.64 | 81.40 | 86.15 |
| slow_hot (uA) | 12.98 | 16.83 | 20.68 | 24.53 | 28.36 | 32.20 | 36.04 | 39.88 | 43.67 | 47.51 | 51.33 | 55.17 | 58.96 | 62.79 | 66.60 | 70.43 |
| fast_cold (uA) | 18.75 | 24.99 | 31.23 | 37.45 | 43.68 | 49.90 | 56.11 | 62.33 | 68.53 | 74.74 | 80.94 | 87.14 | 93.33 | 99.52 | 105.70 | 111.88 |

Every code is monotonic. At typical the codes are 3.1% to 4.3% below 15 + 5 code uA, because the trim of `rref` centres Icp R1 / vdd over the corners (Bias note, section Results). Elsewhere the codes follow vdd / R with the reference, so Icp R1 / vdd, and with the calibration the loop gain, holds. At slow_hot code 0 lies 5.8% above half of code 3, because the leakage of the segments that are off is a larger part of a small current.

### Reference and seeds

The bench's seed run places the bias, the pump and the amplifier at code 3 with the ring's own header devices on vbh, and finds one operating point without mismatch and one for each of seeds 1 to 20, whose thresholds are drawn for the instance paths `xbias`, `xcp` and `xamp`. The pump current is the mean of sink and source at 0.275 V, and the header current is the current of the ring's main header devices (`nmain_a`, `nmain_b`), which take a supply of their own. `model/altone/current_spread.py` gives the mean, the sample sigma and the 3-sigma extremes. Icp R1 / vdd is taken from the operating point without mismatch, with R1 the filter's 8.5 k at the corner's rscale. The start-up deck is described in the Bias note.

| Figure, `pump` bench, schematic, commit 3f4a1b5 | typical | slow_hot | fast_cold |
|---|---|---|---|
| worst mismatch at code 15, 0.15 to 0.40 V (%) | 0.25 | 0.40 | 0.18 |
| offset step (mV) | 0.059 | 0.329 | 0.063 |
| step between the levels (mV) | 120.02 | 114.28 | 126.03 |
| settling within 1 mV (ns) | 48.6 | 124.4 | 27.4 |
| Icp at code 3 without mismatch (uA) | 28.92 | 24.53 | 37.45 |
| Icp R1 / vdd | 0.3512 | 0.3762 | 0.3465 |
| its error against 0.3643 (%) | -3.59 | +3.27 | -4.88 |
| Icp at code 3 over 20 seeds, mean (uA) | 28.92 | 24.49 | 37.45 |
| its sigma (%) | 1.62 | 1.49 | 1.63 |
| 3-sigma low / high (uA) | 27.52 / 30.33 | 23.40 / 25.59 | 35.62 / 39.29 |
| main header current without mismatch (uA) | 1146.5 | 974.3 | 1326.5 |
| main header current over 20 seeds, mean (uA) | 1150.04 | 975.37 | 1335.63 |
| its sigma (%) | 1.06 | 0.45 | 2.28 |
| 3-sigma low / high (uA) | 1113.29 / 1186.80 | 962.34 / 988.40 | 1244.11 / 1427.15 |
| branches not started | 0 | 0 | 0 |
| bias power (uW) | 83.5 | 79.1 | 98.4 |
| pump and amplifier power (uW) | 131.4 | 101.8 | 179.9 |
| CPU of the seed run (s) | 5.3 | 5.4 | 5.8 |
| CPU of the bench (s) | 21.5 | 17.4 | 26.9 |

- Every row of the bench holds at the three corners.
- The bench takes 65.8 CPU-s over the three corners, inside the pump's line of 3 CPU-minutes. The stacked build took 548 (failure note "Pump bench over its CPU line").
- At the crossings, which CI does not run, Icp R1 / vdd misses at slow and cold (-6.38%), and the start-up deck there reads the header current 2.7% below its operating point (failure note "Bias and pump on degenerated mirrors"). Every other row holds at the four crossings, as the table below gives.

| Figure, `pump` bench, schematic, commit 3f4a1b5 | slow and cold | fast and hot, 0.665 V | slow, R and C at 0.8 | fast, R and C at 1.2 |
|---|---|---|---|---|
| worst mismatch at code 15, 0.15 to 0.40 V (%) | 0.21 | 0.32 | 0.43 | 0.15 |
| offset step (mV) | 0.045 | 0.381 | 0.23 | 0.05 |
| settling within 1 mV (ns) | 63.5 | 49.7 | 100.2 | 52.5 |
| Icp at code 3 without mismatch (uA) | 22.24 | 37.71 | 35.11 | 25.19 |
| Icp R1 / vdd, error against 0.3643 (%) | 0.3411, -6.38 | 0.3856, +5.85 | 0.3591, -1.43 | 0.3495, -4.05 |
| sigma of Icp at code 3 over 20 seeds (%) | 1.82 | 1.46 | 1.77 | 1.63 |
| main header current without mismatch (uA) | 846.9 | 1470.1 | 1505.1 | 777.0 |
| sigma of the main header current (%) | 2.29 | 0.43 | 0.21 | 2.71 |
| branches not started | 1 | 0 | 0 | 0 |
| CPU of the bench (s) | 56.2 | 28.7 | 28.4 | 38.9 |

The crossings are `--corner slow_hot --at temp=-40`, `--corner fast_cold --at temp=125 --at vdd=0.665`, `--corner slow_hot --at rscale=0.8 --at cscale=0.8` and `--corner fast_cold --at rscale=1.2 --at cscale=1.2`.
- The lowest and highest pump currents come from seeds 9 or 20 and 12, and the header's extremes from seeds 12 and 13, at every corner.
- The bench's CPU (`cpu_s`) counts every deck and the seed run's Python.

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

The `pump` bench measures both with `cal` high, the pump, filter and bias on transistors, and the ring's own header devices as load (the 60-fin fine device on vctrl under its 320-fin limiter pair and the two 600-fin main devices on vbh, copied from the bench netlist with the ring's 1 pF on vv and a resistor of 400 ohm times rscale for the ring's current). The offset is vctrl less vmid at an operating point at each level. The settling run starts at vmid + 60 mV, steps kv to vmid - 60 mV (the larger of the two steps), and takes the last time vctrl leaves a 1 mV band around its final value.

The table below is from the bench with the constant-gm pump reference. The present offset step, step and settling are in the table under Reference and seeds (slow_hot now settles in 124 ns).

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

The calibration figures at the crossings are in the second table under Reference and seeds. The doubled wire loads (`--at cwire=0.3e-15`) were not run with the present pump and bias.

### Using the checks in other benches

`benches/pump_decks.tcl` holds `pump_checks {dir header netlist kit}`, which writes two plain ngspice decks into `dir`, runs them through the bench runner, and returns a dict with `mismatch_pct`, `icp_ua` (16 means at 0.275 V), `offset_step_mv`, `step_mv` and `settle_ns`. `kit` must hold INVx1_ASAP7_75t_R, TIEHIx1_ASAP7_75t_R and TIELOx1_ASAP7_75t_R. A deck that fails, a missing file or a waveform that has not settled raises an error. The figures come from `model/altone/pump.py`, which `tests/test_pump.py` checks. `benches/pump.tcl` is the `pump` bench that prints them, with the runner's CPU tally.

`pump_seed_currents {dir header netlist kit code seeds}` runs the seed run of the bias, the pump and the amplifier at one code and returns a dict with `icp_ua` (one current a seed, the mean of sink and source at 0.275 V), `header_ua` (the ring's main header current a seed) and `cpu_s`. It runs operating points only: one without mismatch, whose node voltages start every seed deck, and one a seed, with the thresholds of `xbias`, `xcp` and `xamp` drawn by `model/altone/threshold_draws.py` for those instance paths, which are the `pfdcp` bench's paths as well. It prints `pump_seeds_cpu_s`, the CPU of every ngspice and Python child it ran, about 5 s for 20 seeds at typical. It leaves `bias_nominal.log` (the currents and the bias and pump power without mismatch), `bias_seedK.sp` and `bias_seedK.spice` in `dir`, so a caller that runs other decks there must not use those names. A bench that wants the currents at the 3-sigma extremes takes the spread from `model/altone/current_spread.py`:

```
set currents [pump_seed_currents $dir $header $netlist $kit 3 {1 2 3 ... 20}]
set spread [run_python $root -m altone.current_spread spread {*}[dict get $currents icp_ua]]
set low [log_value $spread low]
set high [log_value $spread high]
```

`pump_reference {dir header netlist kit nominal_log}` runs the supply ramp and returns `icp_r1_vdd`, `icp_r1_vdd_error_pct`, `not_started`, `bias_uw` and `pump_uw`, with `nominal_log` the seed run's `bias_nominal.log`.

## Filter

`lpf` holds C2 (0.3 pF) from `in` to vss, R1 (8.5 k) and C1 (15 pF) in series from `in` to vss, and R3 (5 k) from `in` to `out` with C3 (0.1 pF) on `out`. C3 keeps its full value because the fine header's gate adds only a few fF.

## Detector and pump at lock with mismatch

The `pfdcp` bench holds the bias, detector, pump, amplifier and filter as transistors at the corner and applies ten fixed mismatch seeds. For each seed it finds the skew at which the pump's net charge over a reference period is zero, which is the static phase error, and the ripple that vctrl carries there, which gives the reference spur. It replaced the hand-run check without mismatch (`benches/pfdcp_check.sp`), which has been removed.

### Setup

- Every device of `pfd`, `cp`, `cp_amp`, `bias` and `ring` carries `delvtrand` with a sigma of sigma_vt_1fin / sqrt(nfin), which is 15 mV for one fin. Each draw comes from a NumPy generator keyed by the seed, the instance path and the device name (`xcp.nsink`, for example, in `model/altone/threshold_draws.py`). Seed k therefore gives the same draws at every run, two instances of one cell draw apart, and a device or instance added elsewhere moves no other draw. The seed decks place each seeded instance as a copy of its cell that carries its draws (`cp_xcp`). The seeds are 1 to 10.
- A one-device DC check at the corner must see 30 mV of `delvtrand` move the gate voltage at 1 uA by 30 mV within 1%, for both device types, or the bench stops. A positive `delvtrand` lowers the threshold magnitude.
- The ring's header (`nmain_a`, `nmain_b`, `nfine` and the capacitors on their nets) is copied from the ring's netlist onto vctrl and vbh, with its mismatch. A resistor draws the ring's current at the lock voltage from the copy of vv.
- ref and fb are 20 ps pulses, each through an INVx2 and an INVx1. fb also carries 2.87 fF, the Liberty input capacitance of five DFFHQNx1 clock pins and a NAND2xp5 input (design review B5).
- The static controls come through INVx1 drivers with 10 fF of route each. `cal`, `start`, `kv0` and `kv1` are low. The pump runs at code 3 (30 uA), because the gain calibration is not built and no calibrated code is available.
- The filter's nodes and vctrl are preset to the lock voltage, and `dump` is left to the operating point.
- Newton starts every seed deck from a `.nodeset` of the node voltages of the same deck without mismatch (`nominal.sp`, written to `guess.spice`), and that operating point must hold the detector cleared. From all nodes at zero every deck needed gmin stepping, and seed 6 found no operating point at fast_cold (failure note on the operating point at fast_cold).

### Lock voltage and Kvco

Runs of the ring with its load bank and buffer (from a running state, frequency from four periods of `clk`) search the band at vmid (0.275 V times vdd / 0.7, the bias string's middle tap) as the logic does and keep the neighbour nearer 4.8 GHz. A second point is taken 30 mV towards 4.8 GHz, and a third at the estimated lock voltage when that lies more than 15 mV from the second. Kvco is the slope of the last two points, and the lock voltage, the ring's current and vv are interpolated between them. These runs have no mismatch. A run lasts 2.6 ns, except where a run already made has a band and a vctrl no lower, so that the new point cannot be slower. It then stops 15% and 50 ps after that run's seventh rising edge of `clk`, and it is run again at 2.6 ns if its own edge comes later (`ring_reruns`).

### Runs

The first reference edge comes half a period in, so each run holds two whole reference cycles from time zero (6.8 ns). The largest step is 40 ps (see the failure notes on the time step and on the CPU budget). The charge into the filter is integrated over each reference period centred on a reference edge. The skew is the fb edge less the ref edge at the detector's inputs, so a positive skew means that the reference leads and the pump sinks.

- The first run places the fb source 15 ps ahead of the ref source, which is -7 to +3 ps at the detector over the corners.
- The second run goes to the skew at which the first run's charge would be zero with a gain of 30 fC/ns.
- Where the second run lies more than 5 ps from the zero of the line through both runs, a third run goes to that zero.

We need runs close to the zero, because the charge bends at zero skew from the slope of the source current to that of the sink current (see the failure note on fixed skews). The static phase error is the zero of the line through the second cycle of the last two runs. The first cycle, which follows the operating point, gives a second estimate, and the bench fails if the two differ by more than 2 ps. A ten-cycle run of the worst seed at typical moved the charge by another 0.006 fC after the second cycle, which is 0.3 ps.

The spur is estimated from the vctrl ripple through Kvco. The first harmonic of vctrl over the last reference period is taken after the straight line through the period's ends is removed, and it is interpolated as a complex amplitude to the zero-charge skew. Its amplitude V1 gives the first sideband by narrow-band FM:

```
spur (dBc) = 20 log10(|Kvco| V1 / (2 f_ref))
```

The bench prints every seed's figures, and as `phase_error_ps` and `spur_dbc` the seed with the largest error in magnitude and the seed with the highest spur. `model/altone/pump_lock.py` holds these steps, with tests under `tests/`.

### Results

From `signoff sim signoff/altone.toml pfdcp --corner NAME` at each corner with the bench of commit 88b5f32, schematic, icp code 3.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| band, lock voltage (V) | 6, 0.245 | 3, 0.294 | 7, 0.280 |
| Kvco at lock (GHz/V) | -2.289 | -1.359 | -2.717 |
| static phase error, worst seed (ps) | -10.42 (seed 6) | -13.78 (seed 6) | 11.29 (seed 1) |
| static phase error, range over the seeds (ps) | -10.42 to 9.51 | -13.78 to 9.48 | -6.36 to 11.29 |
| reference spur, worst seed (dBc) | -79.13 (seed 3) | -84.83 (seed 4) | -77.33 (seed 3) |
| ripple at zero charge, range over the seeds (uV) | 6.9 to 29.0 | 5.5 to 25.3 | 10.3 to 30.0 |
| charge gain, range over the seeds (fC/ns) | 20.6 to 40.6 | 26.7 to 41.5 | 18.7 to 47.4 |
| largest gap between the two estimates (ps) | 0.82 | 0.64 | 0.70 |
| detector-and-pump runs (third runs) | 21 (1) | 20 (0) | 21 (1) |
| ring runs | 5 | 5 | 6 |
| CPU of the ring runs, the seed runs and the whole bench (s) | 38.3, 184.3, 225.1 | 33.4, 149.6, 184.3 | 49.3, 216.3, 268.3 |

- Both rows hold at every corner, the spur with 42 dB to spare and the phase error with 26 ps.
- With mismatch the static phase error spreads over about 20 ps at each corner. Seed 6 is the worst at typical and slow_hot, and seed 1 at fast_cold.
- Every seed deck reached its operating point by plain Newton from the guess. The deck without mismatch needed gmin stepping at every corner.
- The charge gain of the last two runs stands for the pump current, which spreads from 19 to 47 uA at code 3 with mismatch. Most of it comes from the bias (see the failure note on the pump current with mismatch). The gain calibration measures Kvco/N only, so this spread reaches the loop gain.
- The two pump pulses nearly cancel at zero charge, and the ripple comes from their difference in shape: one branch starts earlier by the static phase error, and the other carries more current over the reset pulse.
- The bench takes 678 s of CPU over the three corners, within its budget of 15 minutes. Before the guess, the two-cycle runs and the shorter ring runs it took 348 s at typical alone.
- Against that earlier bench at typical, no seed's static phase error moved by more than 0.03 ps and no spur by more than 0.61 dB.
- With the wire loads doubled (`--at cwire=0.3e-15`) at typical and the same bench, the worst seed gives -13.71 ps (seed 6) and -75.75 dBc (seed 3), so the margins at typical shrink from 29.6 ps and 44.1 dB to 26.3 ps and 40.8 dB. The two estimates differ by up to 1.31 ps there.

We ran the same bench once at two crossings, outside CI, with the bench of commit 0a1cf6f (ring runs all 2.6 ns long): slow and cold (`--corner slow_hot --at temp=-40`) and fast and hot at low supply (`--corner fast_cold --at vdd=0.665 --at temp=125`).

| Figure | slow and cold | fast and hot, 0.665 V |
|---|---|---|
| band, lock voltage (V) | 0, 0.248 | 9, 0.290 |
| Kvco at lock (GHz/V) | -3.602 | -1.481 |
| static phase error, worst seed (ps) | -15.26 (seed 6) | -9.50 (seed 6) |
| reference spur, worst seed (dBc) | -78.81 (seed 3) | -80.82 (seed 4) |
| charge gain, range over the seeds (fC/ns) | 10.3 to 27.4 | 39.3 to 63.1 |
| largest gap between the two estimates (ps) | 1.38 | 0.33 |
| detector-and-pump runs (third runs) | 24 (4) | 23 (3) |
| CPU of the whole bench (s) | 652, of which the ring runs took 403 | 263 |

Every seed deck found its operating point by plain Newton at both crossings. At slow and cold one ring run (band 0 at vctrl = 0.275 V) took 344 s of CPU, because its transient needed more than three times the usual number of time points. The gap between the two estimates is largest there, 1.38 ps against the bench's limit of 2 ps.

Not covered by the bench: the `cal` precharge from an empty filter, which the removed check ran at typical (within 20 mV of vmid in 0.38 us and within 5 mV in 0.76 us), the reset pulse widths and the block's power (the `loop` bench prints the whole loop's power). The kit cells and the ideal filter components carry no mismatch.

With the degenerated bias and pump (`signoff sim signoff/altone.toml pfdcp --corner typical`, commit 3f4a1b5, scratch run, schematic) both rows hold at typical: the worst static phase error is -10.96 ps (seed 1) and the worst spur -80.29 dBc (seed 1), with the lock in band 6 at 0.2755 V and Kvco -2.663 GHz/V. No seed needed a third run. The bench took 229.5 CPU-s (ring runs 39.1, seed runs 183.0) against 225.1 with the first build's bias and 410.6 with the stacked one. The other corners were not run. With the stacked bias the same run gave -6.43 ps (seed 4) and -82.5 dBc at commit 7301e32.

### Running a deck by hand

Every deck of the bench is a plain ngspice deck with absolute includes, left in the run folder (`build/signoff/altone.sim.pfdcp/spec/pfdcp/CORNER`) with its seeded netlist `cells_seedK.spice` and the starting guess `guess.spice`. Copy signoff's `.spiceinit` next to it and run it there:

```
cd build/signoff/altone.sim.pfdcp/spec/pfdcp/typical
cp ../../../spice/.spiceinit .
ngspice -b seed6_second.sp
```

## In the loop

The `loop` bench runs the present bias, detector, pump and amplifier at every corner, in its settling run and in the whole transistor loop, with the icp code that the gain calibration picks there. Its figures are in the design note "Closed loop", section Results.
