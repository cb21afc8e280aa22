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

## Detector and pump at lock with mismatch

The `pfdcp` bench holds the bias, detector, pump, amplifier and filter as transistors at the corner and applies ten fixed mismatch seeds. For each seed it finds the skew at which the pump's net charge over a reference period is zero, which is the static phase error, and the ripple that vctrl carries there, which gives the reference spur. It replaced the hand-run check without mismatch (`benches/pfdcp_check.sp`), which has been removed.

### Setup

- Every device of `pfd`, `cp`, `cp_amp`, `bias` and `ring` carries `delvtrand` with a sigma of sigma_vt_1fin / sqrt(nfin), which is 15 mV for one fin. Each draw comes from a NumPy generator keyed by the seed and by the device's cell and name (`model/altone/threshold_draws.py`), so seed k gives the same draws at every run, and a device added elsewhere moves no other draw. The seeds are 1 to 10.
- A one-device DC check at the corner must see 30 mV of `delvtrand` move the gate voltage at 1 uA by 30 mV within 1%, for both device types, or the bench stops. A positive `delvtrand` lowers the threshold magnitude.
- The ring's header (`nmain_a`, `nmain_b`, `nfine` and the capacitors on their nets) is copied from the ring's netlist onto vctrl and vbh, with its mismatch. A resistor draws the ring's current at the lock voltage from the copy of vv.
- ref and fb are 20 ps pulses, each through an INVx2 and an INVx1. fb also carries 2.87 fF, the Liberty input capacitance of five DFFHQNx1 clock pins and a NAND2xp5 input (design review B5).
- The static controls come through INVx1 drivers with 10 fF of route each. `cal`, `start`, `kv0` and `kv1` are low. The pump runs at code 3 (30 uA), because the gain calibration is not built and no calibrated code is available.
- The filter's nodes, vctrl and `dump` are preset to the lock voltage.

### Lock voltage and Kvco

Runs of the ring with its load bank and buffer (2.6 ns from a running state, frequency from four periods of `clk`) search the band at vctrl = 0.275 V as the calibration does and keep the neighbour nearer 4.8 GHz. A second point is taken 30 mV towards 4.8 GHz, and a third at the estimated lock voltage when that lies more than 15 mV from the second. Kvco is the slope of the last two points, and the lock voltage, the ring's current and vv are interpolated between them. These runs have no mismatch.

### Runs

Each run lasts 2.5 reference periods (8.9 ns) at a largest step of 40 ps (see the failure note on the time step). The charge into the filter is integrated over each reference period centred on a reference edge. The skew is the fb edge less the ref edge at the detector's inputs, so a positive skew means that the reference leads and the pump sinks.

- The first run places the fb source 15 ps ahead of the ref source, which is -7 to +3 ps at the detector over the corners.
- The second run goes to the skew at which the first run's charge would be zero with a gain of 30 fC/ns.
- Where the second run lies more than 5 ps from the zero of the line through both runs, a third run goes to that zero.

We need runs close to the zero, because the charge bends at zero skew from the slope of the source current to that of the sink current (see the failure note on fixed skews). The static phase error is the zero of the line through the last cycle of the last two runs. The cycle before gives a second estimate, and the bench fails if the two differ by more than 2 ps. A ten-cycle run of the worst seed at typical moved the charge by another 0.006 fC after the second cycle, which is 0.3 ps.

The spur is estimated from the vctrl ripple through Kvco. The first harmonic of vctrl over the last reference period is taken after the straight line through the period's ends is removed, and it is interpolated as a complex amplitude to the zero-charge skew. Its amplitude V1 gives the first sideband by narrow-band FM:

```
spur (dBc) = 20 log10(|Kvco| V1 / (2 f_ref))
```

The bench prints every seed's figures, and as `phase_error_ps` and `spur_dbc` the seed with the largest error in magnitude and the seed with the highest spur. `model/altone/pump_lock.py` holds these steps, with tests under `tests/`.

### Results

From `signoff sim signoff/altone.toml pfdcp --corner NAME` at each corner with the bench of commit 3a8b52b, schematic, icp code 3.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| band, lock voltage (V) | 4, 0.289 | 2, 0.291 | 6, 0.272 |
| Kvco at lock (GHz/V) | -2.446 | -1.027 | -3.515 |
| static phase error, worst seed (ps) | -24.25 (seed 6) | -27.32 (seed 6) | -21.07 (seed 6) |
| static phase error, range over the seeds (ps) | -24.25 to 8.25 | -27.32 to 4.65 | -21.07 to 9.07 |
| reference spur, worst seed (dBc) | -78.32 (seed 5) | -85.93 (seed 6) | -74.06 (seed 5) |
| charge gain, range over the seeds (fC/ns) | 19.4 to 42.8 | 26.2 to 42.1 | 18.2 to 47.6 |
| detector-and-pump runs (third runs) | 21 (1) | 22 (2) | 22 (2) |
| ring runs, CPU of the whole bench (s) | 6, 270 | 5, 214 | 6, 302 |

- Both rows hold at every corner, the spur with 39 dB to spare and the phase error with 12.7 ps.
- Without mismatch the static phase error was -5.9 ps at typical (removed hand-run check). With mismatch it spreads over about 32 ps, and seed 6 is the worst at every corner.
- The charge gain of the last two runs stands for the pump current, which spreads from 18 to 48 uA at code 3 with mismatch. Most of it comes from the bias (see the failure note on the pump current with mismatch). The gain calibration measures Kvco/N only, so this spread reaches the loop gain.
- The ripple at zero charge is 5 to 34 uV. The two pump pulses nearly cancel there, and the ripple comes from their difference in shape: one branch starts earlier by the static phase error, and the other carries more current over the reset pulse.
- The bench takes 786 s of CPU over the three corners, within its budget of 15 minutes.
- With the wire loads doubled (`--at cwire=0.3e-15`) at typical, the worst seed gives -29.27 ps (seed 6) and -74.43 dBc (seed 5), so the margins at typical shrink from 15.8 ps and 43.3 dB to 10.7 ps and 39.4 dB.

We ran the same bench once at two crossings, outside CI: slow and cold (`--corner slow_hot --at temp=-40`) and fast and hot at low supply (`--corner fast_cold --at vdd=0.665 --at temp=125`).

| Figure | slow and cold | fast and hot, 0.665 V |
|---|---|---|
| band, lock voltage (V) | 0, 0.170 | 8, 0.274 |
| Kvco at lock (GHz/V) | -3.551 | -1.109 |
| static phase error, worst seed (ps) | -34.03 (seed 6) | -20.76 (seed 6) |
| reference spur, worst seed (dBc) | -77.45 (seed 5) | -79.27 (seed 6) |
| charge gain, range over the seeds (fC/ns) | 9.8 to 26.8 | 38.4 to 64.0 |
| CPU of the whole bench (s) | 744, of which the ring runs took 508 | 254 |

Slow and cold leaves the static phase error only 6 ps inside its limit.

Not covered by the bench: the `cal` precharge from an empty filter, which the removed check ran at typical (within 20 mV of vmid in 0.38 us and within 5 mV in 0.76 us), the reset pulse widths and the block's power (the `loop` bench prints the whole loop's power). The kit cells and the ideal filter components carry no mismatch.

### Running a deck by hand

Every deck of the bench is a plain ngspice deck with absolute includes, left in the run folder (`build/signoff/altone.sim.pfdcp/spec/pfdcp/CORNER`) with its seeded netlist `cells_seedK.spice`. Copy signoff's `.spiceinit` next to it and run it there:

```
cd build/signoff/altone.sim.pfdcp/spec/pfdcp/typical
cp ../../../spice/.spiceinit .
ngspice -b seed6_second.sp
```
