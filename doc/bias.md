# Bias

The bias block holds two references. A vdd/R reference feeds the pump and the pump amplifier, and a constant-gm core sets vbh, the gate voltage of the ring's main header. The block also gives vmid, the voltage that `cal` forces onto the loop filter. Everything is hand-written ASAP7 transistors with ideal resistors and capacitors scaled by rscale and cscale.

| Port | Direction | Function |
|---|---|---|
| ibias_cp | out | 10 uA at 0.70 V and rscale 1, sourced into the pump's input diode, follows vdd / R |
| ibias_amp | out | the same current into the amplifier's input diode |
| vbh | out | filtered gate voltage for the ring's main header |
| vmid | out | 0.275 V at 0.70 V supply, stepped by kv0 and kv1 for the gain calibration |
| start | in | high during reset, bypasses the vbh filter |
| kv0, kv1 | in | kv0 raises vmid by 60 mV, kv1 lowers it by 60 mV |
| vdd, vss | supply | |

`.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss`, 192 transistors, most of them in series stacks.

## Pump reference

An amplifier holds `rref` at the middle tap of the vmid string (0.393 of vdd) across 25.5 k times rscale, and the PMOS that feeds `rref` is copied to ibias_cp and ibias_amp. The pump current therefore follows vdd / R, and Icp R1 / vdd holds over R, vdd and temperature. Its design value is 30 uA times 8.5 k over 0.7 V, 0.3643, at code 3. Icp itself follows vdd / 0.7 and 1 / rscale on purpose, because the calibration's kv step is a fraction of vdd as well, so the calibrated Icp R1 Kvco / N follows neither R nor vdd. The tap feeds only a gate, so the string's divider ratio sets the level.

The amplifier is a pmos_slvt pair (two deep, 96 fins) with a 10 uA tail mirrored from the core and an nmos_lvt mirror load (two deep, 112 fins). The load is weakly inverted so that the output, which is the PMOS gate, can fall to about 0.15 V at slow_hot. A 1 pF capacitor from that gate to vdd sets the dominant pole. The reference PMOS and the pump's copy are 16-deep stacks of 16 fins at about 10 uA for each fin of an equivalent single device, which is strong inversion (gm/I near 8 /V). The amplifier's copy is an 8-deep stack of 8 fins at the same density. 25.5 k is trimmed from the ideal 27.5 k so that Icp is 30 uA at typical, because the pump's input mirror returns 2.8 uA of Icp for each uA of ibias_cp.

The reference starts with the core. While the tail is off the capacitor holds the PMOS gate at vdd. Once the tail flows, `rref` sits below the tap, so the amplifier pulls the gate down until `rref` reaches the tap.

## Core

Two nmos_lvt stacks in a 1:4 ratio, with 7.6 k in the source of the wide one, set the core current, and a pmos_lvt mirror closes the loop. Each device of the first build is now a stack at the same current for each fin of the equivalent single device: nn1 is 16 deep of 32 fins for the former 2 fins, nn2 16 deep of 128, the mirror 16 deep of 64 for the former 4 fins. A stack of k devices of n fins behaves much like one device of n / k fins, so the core keeps its law over the corners, and its threshold spread falls with the square root of n k. The core current is about 10 uA, and its I R of 76 mV is now 60 times the 1.26 mV threshold sigma between nn1 and nn2 (11.9 mV in the first build).

The start-up circuit senses the NMOS gate. While it is low, a stack of three single-fin pmos_rvt devices pulls the gate of `nkick` high, and `nkick` passes current from the PMOS gate into the NMOS gate. Once the core runs, a 4-fin NMOS on the core gate pulls that node to a few mV and the stack draws about 1 uA. The core does not use `start`.

## Header reference

`npref`, an 8-deep stack of 64 pmos_lvt fins, carries 40 uA and is sunk by `nnref`, a 16-deep stack of 124 fins on the core's gate. 124 fins rather than four times 32 keep the ring's main header current within 1% of the single-device build at the three corners, where the stacks alone ran it 1.2% to 1.6% high. The ring's main header mirrors `npref`. Its gate reaches vbh through a 500 k, 20 pF low-pass (pole at 16 kHz, well below the 7 MHz loop bandwidth). The capacitor returns to vdd, so supply noise above the pole leaves the header's gate-source voltage unchanged.

While `start` is high a transmission gate shorts the resistor and a second leg, a copy of `nnref` and `npref`, doubles the current into the capacitor. The second leg is switched at its gates, so both legs see the same drain voltage and vbh does not step when `start` falls.

## Matching

Each current-setting device is sized from the specification's 15 mV threshold sigma for one fin. A stack of k devices of n fins has a sigma near 15 mV / sqrt(n k), and a mirror's current error is its gm/I times the sigma of the difference of its two sides. We aimed at 1.5% or less for each mirror and at 3% for each current as a whole.

| Group | Devices (deep x fins) | Threshold sigma (mV) | Why |
|---|---|---|---|
| pump reference mirror | 16 x 16 each side | 0.94 | at about 8 /V, 1.1% of ibias_cp |
| reference amplifier | pair 2 x 96, load 2 x 112 | 1.08, 1.00 | 2.1 mV of offset, 0.8% of the 0.275 V tap |
| core pair | 16 x 32 and 16 x 128 | 0.66, 0.33 | 0.74 mV against the 76 mV I R |
| core mirror | 16 x 64 each side | 0.47 | its ratio error moves the core current by about half as much |
| header mirror | nn1 against nnref (16 x 124) | 0.66, 0.34 | at about 14 /V, 1.0% |
| header reference | npref 8 x 64 | 0.66 | through the ring header's 12 /V, 0.8% |
| pump input mirror | 16 x 16 and 16 x 48 | 0.94, 0.54 | at about 11 /V, 1.2% |
| pump source diode against segments | 6 x 78 against 6 x 72 to 6 x 216 | 0.69, 0.72 at code 3 | at about 16 /V, 1.6% |
| replica source and sink | 6 x 48 each | 0.88 | half of each error reaches Icp through the sink |

The sums are estimates. The seed run of the `pump` bench measures the whole and is the figure that counts. With mismatch in the bias alone the pump current's sigma at code 3 is 1.2% at typical, and with mismatch in the pump alone 2.3% (scratch decks of the bench's seed run, commit 7d4f0d7). The pump's own mirrors are therefore the larger share. At fast_cold every weakly inverted device gains gm/I, and both sigmas rise.

## vmid

vmid comes from a resistor string across the supply with three taps, and one tap at a time reaches vmid through a transmission gate. The gates carry no DC current, because vmid drives only the amplifier's input gate in the pump, so neither their resistance nor rscale moves the levels. A 0.2 pF capacitor on vmid, with the string's 15 k at the taps, filters it at about 50 MHz.

| kv1 kv0 | Tap | Fraction of vdd | At 0.700 V | At 0.665 V | At 0.735 V |
|---|---|---|---|---|---|
| 00 | middle | 0.393 | 0.275 V | 0.261 V | 0.289 V |
| 01 | upper | 0.479 | 0.335 V | 0.318 V | 0.352 V |
| 10 | lower | 0.307 | 0.215 V | 0.204 V | 0.226 V |

The string is 36.5 k, 6 k, 6 k and 21.5 k from vdd to vss (10 uA, 7 uW at typical). A local NOR of kv0 and kv1 selects the middle tap. kv = 11 is not used and gives a level between the two steps.

We let the step follow the supply. A ratio of vdd is the only level on the chip that moves with neither R nor temperature, so the step is 60 mV times vdd / 0.7 at every corner and crossing (57 mV at 0.665 V and 63 mV at 0.735 V). A step made from the bias current through a resistor would follow the core current times R, which moves by 29% at slow_hot and much more at the crossings. The calibration rule assumes 120 mV between the two levels, so at the supply corners Kvco/N reads 5% low or high. The supply is static during calibration and the `pump` bench prints the measured step (`step_mv`), so the model applies it at each corner.

A step from kv0 to kv1 brings vmid within 1 mV of its new level in 17, 25 and 11 ns at typical, slow_hot and fast_cold (scratch transient deck of bias, pump, amplifier and filter), well inside the 213 ns wait. The pump note gives how vctrl follows it and the amplifier's offset at each level.

## Results

Schematic, from the `pump` bench at commit 7a903f0, fast_cold at 7301e32 (`signoff sim signoff/altone.toml pump --corner NAME`), which places the bias with the pump, the amplifier and the ring's own header devices on vbh. The pump note gives the whole table, with the crossings.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| ibias_cp (uA), follows vdd / R | 10.80 | 8.58 | 14.17 |
| Icp R1 / vdd at code 3, against 0.3643 | 0.3662 (+0.54%) | 0.3701 (+1.61%) | 0.3668 (0.69%) |
| ring main header current without mismatch (uA) | 1140.5 | 971.1 | 1307.3 |
| the same with the first build's bias (uA) | 1130.3 | 969.8 | 1305.0 |
| sigma of the pump current at code 3, 20 seeds | 2.62% | 2.17% | 2.96% |
| sigma of the ring main header current, 20 seeds | 1.43% | 0.59% | 3.21% |
| bias power (uW) | 75.1 | 69.6 | 89.8 |

- The ring's main header current stays within 0.9% of the first build's at the three corners (+0.90%, +0.14% and +0.17%), from scratch decks of the bench's bias deck with each bias. Every oscillator frequency therefore keeps its vbh law.
- The header current's sigma misses 3% at fast_cold, where every weakly inverted device has more gain (failure note "Header current spread above 3% at fast_cold").
- The first build's sigmas were 35% for the pump current and 41% for the header current (design review D1).
- The bias draws 75 uW at typical, inside its 0.1 mW line. The ibias_cp and ibias_amp (ibias_cp_ua, ibias_amp_ua) branch currents are printed in each seed deck's log.

## Start-up and stability

The bench's start-up deck ramps every supply from 0 V over 200 ns with `start` high until 0.5 us, as in reset, and reads the pump current, the ring's main header current, ibias_cp and ibias_amp at 0.8 us. Each must lie within 2% of the operating point's, and none missed at the three corners and the four crossings. At fast_cold the kit cells stall the run near 0.25 V of supply at a 5 ns step, so the deck runs again at 1 ns.

The reference loop settles without overshoot. With the pump and the amplifier as its load and a 10 mV step on the bias's supply, ibias_cp moves by 1.6% (the step of vdd / R) and comes within 2% of that move in 18, 26 and 11 ns at typical, slow_hot and fast_cold (scratch transient deck of the bench's bias deck at commit 7d4f0d7, whose reference is the present one).


## Noise at vbh

`benches/bias_noise.sp` runs `.noise` at typical on vbh and on the diode node before the filter. It is a plain ngspice deck that finds the models through `$PDK_ROOT`: run it from a folder whose `.spiceinit` loads the BSIM-CMG OSDI model (`ngspice -b benches/bias_noise.sp`). It takes about 4 s of CPU. Note that KLU must stay off for `.noise`, which is the default. The figures are from a run of the deck at commit 2a448fb.

| Frequency | vbh (nV/rtHz) | before the filter (nV/rtHz) |
|---|---|---|
| 100 kHz | 16.4 | 52.6 |
| 1 MHz | 1.66 | 52.1 |
| 10 MHz | 0.165 | 51.2 |

The unfiltered noise is dominated by the core current noise mirrored into the reference and is five times the 10 nV/rtHz that the jitter budget assumed. The filter brings it well under 1 nV/rtHz from 1 MHz up, where the loop no longer suppresses oscillator noise. At 100 kHz the filter resistor's own thermal noise dominates, but the loop suppresses the oscillator's phase there by more than 40 dB.

With the 38 GHz/V gain of the header and the nominal closed-loop shape, the first build's spectra gave an estimate of 0.5 ps rms of jitter from 10 kHz to 150 MHz with the filter and 33 ps without it. This is a hand estimate from the `.noise` spectra, not a loop simulation, and it was not redone for the stacked bias, whose filtered noise is within 25% of the first build's.
