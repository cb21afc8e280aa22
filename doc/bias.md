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

`.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss`, 59 transistors.

Matching comes from source degeneration wherever a mirror copies a current. A mirror with a source resistor R has a current error of about dVt / (I R + 1 / (gm / I)), and the kit's resistors carry no mismatch, so 0.1 to 0.2 V across R does what a deep stack did in the previous build. Stacks remain only where degeneration cannot act: the core pair, whose threshold difference works against I rs itself, and npref, whose threshold sets vbh directly.

## Pump reference

An amplifier holds `rref` at the middle tap of the vmid string (0.393 of vdd) across 28.45 k times rscale, and the PMOS that feeds `rref` is copied to ibias_cp and ibias_amp. The pump current therefore follows vdd / R, and Icp R1 / vdd holds over R, vdd and temperature. Its design value is 30 uA times 8.5 k over 0.7 V, 0.3643, at code 3. Icp itself follows vdd / 0.7 and 1 / rscale on purpose, because the calibration's kv step is a fraction of vdd as well, so the calibrated Icp R1 Kvco / N follows neither R nor vdd. The tap feeds only a gate, so the string's divider ratio sets the level.

The reference PMOS and its two copies are single 128-fin pmos_rvt devices, each over 20 k times rscale, which carries 0.2 V at 10 uA. A 1.3 mV threshold sigma then moves a copy by about 0.6% (1.3 mV over 0.2 V plus 1 / (gm / I) of about 40 mV). The large drop and the rvt flavour keep the gate low (0.27 V at typical and 0.32 V at slow_hot), within reach of the amplifier's output. With lvt devices and 0.12 V the gate had to rise above the amplifier's tail at slow_hot and `rref` sat 90 mV above the tap.

The amplifier is a pmos_rvt pair, each side two deep of 192 fins, with a tail of about 10 uA mirrored from the core and an nmos_lvt mirror load of 64 fins over 12 k (60 mV). The rvt pair lifts the tail, and with it the highest level that the output reaches. `rbalance` (33 k) sits between the diode side's drain and the load diode, so both drains of the pair rest near the same voltage and the single stage keeps little systematic offset. A 1 pF capacitor from the output to vdd sets the dominant pole. `rref` lies 0.13 mV above the tap at typical and 4.0 mV above it at slow_hot (operating point of the bench's bias deck), and that offset, with the pump mirror's drift, is the Icp R1 / vdd error of the Results table. 28.45 k is trimmed so that the error is centred between typical, slow_hot and fast_cold.

The reference starts with the core. While the tail is off the capacitor holds the PMOS gate at vdd. Once the tail flows, `rref` sits below the tap, so the amplifier pulls the gate down until `rref` reaches the tap.

## Core

Two nmos_lvt stacks in a 1:4 ratio, with 3.8 k in the source of the wide one, set the core current of 20 uA, and a pmos_lvt mirror closes the loop. The core is two copies of the first build's core in parallel: nn1 is 8 deep of 32 fins (the first build's 2 fins, twice) and nn2 8 deep of 128, so every device keeps the first build's current density and the core its law over the corners. Raising the current rather than the depth is what lets the stacks be short, because the pair's error against I rs falls with the depth and with the root of the current but not with the width. I rs is 76 mV, as before, against a threshold difference of 1.05 mV between nn1 and nn2.

The mirror is two single 128-fin devices, each over 6 k (0.12 V at 20 uA). The start-up circuit senses the NMOS gate. While it is low, a 700 k resistor pulls the gate of `nkick` high, and `nkick` passes current from the PMOS gate into the NMOS gate. Once the core runs, a 4-fin NMOS on the core gate pulls that node to a few mV and the resistor draws about 1 uA. The core does not use `start`.

## Header reference

`nnref` copies nn2 at twice its current: three deep of 96 fins (32 equivalent fins, nn2's density) over 1.98 k, about half of rs, so 76 mV of degeneration covers its 0.88 mV of threshold sigma. It sinks 40 uA from `npref`, five deep of 40 pmos_lvt fins, which is the first build's 8-fin device at 5 uA a fin. The ring's main header mirrors `npref`. Its gate reaches vbh through a 500 k, 20 pF low-pass (pole at 16 kHz, well below the 7 MHz loop bandwidth). The capacitor returns to vdd, so supply noise above the pole leaves the header's gate-source voltage unchanged. 1.98 k rather than 1.9 k keeps the ring's main header current within 2% of the first build's at the three corners.

While `start` is high a transmission gate shorts the resistor and a second leg doubles the current into the capacitor. Its sink is two deep of 64 fins, at nnref's density, and its diode four deep of 32, at npref's density, so both legs see the same gate-source voltage and vbh does not step when `start` falls. The leg is switched at its gates.

## Matching

Each current-setting device is sized from the specification's 15 mV threshold sigma for one fin. A stack of k devices of n fins has a sigma near 15 mV / sqrt(n k). A degenerated mirror's error is the sigma of its two sides' difference over I R + 1 / (gm / I), and an undegenerated one's is its gm/I times that sigma. We aimed at about 1% for each mirror and at 3% for each current as a whole.

| Group | Devices (deep x fins) | Threshold sigma (mV) | Drop across R | Current error, typical |
|---|---|---|---|---|
| pump reference and its copies | 1 x 128 each, 20 k | 1.33 | 0.2 V | 0.8% between nref and ncp |
| reference amplifier | pair 2 x 192, load 1 x 64 over 12 k | 0.77, 1.88 | load 60 mV | 1.5 mV of offset, 0.5% of the tap |
| core pair | 8 x 32 and 8 x 128 | 0.94, 0.47 | I rs 76 mV | about 1.4% of the core current |
| core mirror | 1 x 128 each, 6 k | 1.33 | 0.12 V | 1.2%, of which about half reaches the core current |
| header sink | nnref 3 x 96, 1.98 k | 0.88 | 76 mV | 0.7% |
| header diode | npref 5 x 40 | 1.06 | none | through the ring header's 12 /V, 1.3% |
| pump input mirror | 2 x 128 and 2 x 384, 12 k and 4 k | 0.94, 0.54 | 0.12 V | 0.7% |
| pump source diode against segments | 2 x 192 against 2 x 32 to 2 x 256 | 0.77, and 1.08 to 1.88 for the code 3 segments | 0.1 V | 0.9% |
| replica source and sink | 2 x 128 each | 0.94 | 0.1 V and 60 mV | half of each error reaches Icp through the sink |

The sums are estimates. The seed run of the `pump` bench measures the whole and is the figure that counts. The core pair and npref now carry most of the header current's spread, and the pump's own mirrors no longer dominate the pump current's.

## vmid

vmid comes from a resistor string across the supply with three taps, and one tap at a time reaches vmid through an nmos_slvt pass device, which every tap (below 0.36 V) leaves well on. The passes carry no DC current, because vmid drives only the amplifier's input gate in the pump, so neither their resistance nor rscale moves the levels. A 0.2 pF capacitor on vmid, with the string's 15 k at the taps, filters it at about 50 MHz.

| kv1 kv0 | Tap | Fraction of vdd | At 0.700 V | At 0.665 V | At 0.735 V |
|---|---|---|---|---|---|
| 00 | middle | 0.393 | 0.275 V | 0.261 V | 0.289 V |
| 01 | upper | 0.479 | 0.335 V | 0.318 V | 0.352 V |
| 10 | lower | 0.307 | 0.215 V | 0.204 V | 0.226 V |

The string is 36.5 k, 6 k, 6 k and 21.5 k from vdd to vss (10 uA, 7 uW at typical). A local NOR of kv0 and kv1 selects the middle tap. kv = 11 is not used and gives a level between the two steps.

We let the step follow the supply. A ratio of vdd is the only level on the chip that moves with neither R nor temperature, so the step is 60 mV times vdd / 0.7 at every corner and crossing (57 mV at 0.665 V and 63 mV at 0.735 V). A step made from the bias current through a resistor would follow the core current times R, which moves by 29% at slow_hot and much more at the crossings. The calibration rule assumes 120 mV between the two levels, so at the supply corners Kvco/N reads 5% low or high. The supply is static during calibration and the `pump` bench prints the measured step (`step_mv`), so the model applies it at each corner.

A step from kv0 to kv1 brings vmid within 1 mV of its new level in 17, 25 and 11 ns at typical, slow_hot and fast_cold (scratch transient deck of bias, pump, amplifier and filter), well inside the 213 ns wait. The pump note gives how vctrl follows it and the amplifier's offset at each level.

## Results

Schematic, from the `pump` bench at commit 3f4a1b5 (`signoff sim signoff/altone.toml pump --corner NAME`, scratch runs), which places the bias with the pump, the amplifier and the ring's own header devices on vbh. The pump note gives the codes and the calibration figures.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| ibias_cp (uA), follows vdd / R | 9.61 | 7.77 | 12.54 |
| Icp R1 / vdd at code 3, against 0.3643 | 0.3512 (-3.59%) | 0.3762 (+3.27%) | 0.3465 (-4.88%) |
| ring main header current without mismatch (uA) | 1146.5 | 974.3 | 1326.5 |
| the same with the first build's bias (uA) | 1130.3 | 969.8 | 1305.0 |
| sigma of the pump current at code 3, 20 seeds | 1.62% | 1.49% | 1.63% |
| sigma of the ring main header current, 20 seeds | 1.06% | 0.45% | 2.28% |
| bias power (uW) | 83.5 | 79.1 | 98.4 |
| CPU of the bench (s) | 21.5 | 17.4 | 26.9 |

- The ring's main header current stays within 2% of the first build's at the three corners (+1.43%, +0.46% and +1.65%). The first build's figures are from scratch decks of the bench's bias deck at commit 7a903f0. Every oscillator frequency therefore keeps its vbh law.
- Icp R1 / vdd moves by 8% between typical and slow_hot, against 1.1% for the stacked reference. Most of it is the pump mirror's ratio Icp / ibias_cp, which rises by 5% at 125 C, and the rest the reference amplifier's offset at slow_hot (4.0 mV, 1.5%). The trim of `rref` centres the three corners.
- The first build's sigmas were 35% for the pump current and 41% for the header current (design review D1), and the stacked build's 2.62% to 2.96% and 0.59% to 3.21%.
- The bias draws 84 uW at typical, inside its 0.1 mW line, because the core's current doubled but every mirror now runs at about 10 uA.

## CPU in the transient decks

Every transient deck that holds the bias and the pump evaluates all of their devices at every time step, so the device count is the CPU that the loop, pfdcp, model and osc benches pay. We ran two such decks with this bias and pump and again with the first build's (commit 8281d9e), each variant on its own core at the same time, and a second time with the cores swapped. Both variants of a deck start from a `.nodeset` of their own operating point, as the `pfdcp` seed decks do.

| Deck (scratch copies, typical) | this bias and pump (CPU-s) | first build's bias and pump (CPU-s) |
|---|---|---|
| `pfdcp` seed 1 first run, 6.8 ns at 40 ps, without mismatch | 7.53, 8.85 | 8.61, 8.71 |
| `pump` start-up deck, 0.8 us from a 0 V supply | 5.30, 4.43 | 5.05, 4.67 |

The means are 8.19 against 8.66 CPU-s and 4.87 against 4.86 CPU-s, so the matched bias and pump cost no more than the first build's, within the spread between the two cores. Both variants of the `pfdcp` deck took 607 and 609 time points. Without the `.nodeset` the new deck spends 5.8 s on its operating point against 1.8 s, which the benches avoid by their guesses. The deep-stack build cost about 40% more in the `pfdcp` seed decks (failure note "Deep-stack bias and pump too slow for the transient decks").

## Start-up and stability

The bench's start-up deck ramps every supply from 0 V over 200 ns with `start` high until 0.5 us, as in reset, and reads the pump current, the ring's main header current, ibias_cp and ibias_amp at 0.8 us. Each must lie within 2% of the operating point's, and none missed at the three corners and at three of the four crossings (commit 3f4a1b5). At slow and cold the header current reads 2.7% low, because vbh is still 2.2 mV above href at 0.8 us and recovers through the filter's 10 us (failure note "Bias and pump on degenerated mirrors"). The deck runs again at a shorter step when the kit cells stall it near 0.25 V of supply (`step_retries`, once at typical and at fast_cold).

The stacked reference settled without overshoot after a 10 mV step on the bias's supply (scratch transient deck at commit 7d4f0d7). That deck was not run again for the degenerated reference. The `pump` bench's kv step settles vctrl in 48.6, 124.4 and 27.4 ns at typical, slow_hot and fast_cold with this bias.


## Noise at vbh

`benches/bias_noise.sp` runs `.noise` at typical on vbh and on the diode node before the filter. It is a plain ngspice deck that finds the models through `$PDK_ROOT`: run it from a folder whose `.spiceinit` loads the BSIM-CMG OSDI model (`ngspice -b benches/bias_noise.sp`). It takes about 1 s of CPU. Note that KLU must stay off for `.noise`, which is the default. The figures are from a run of the deck with the bias of commit 3f4a1b5 (scratch run at typical), and the stacked bias of commit 2a448fb is given beside them.

| Frequency | vbh (nV/rtHz) | before the filter (nV/rtHz) | stacked bias, vbh / before the filter |
|---|---|---|---|
| 100 kHz | 14.5 | 19.7 | 16.4 / 52.6 |
| 1 MHz | 1.47 | 19.0 | 1.66 / 52.1 |
| 10 MHz | 0.147 | 18.9 | 0.165 / 51.2 |

The unfiltered noise is twice the 10 nV/rtHz that the jitter budget assumed. The degenerated mirrors and the doubled core current bring it to 38% of the stacked bias's. The filter brings it well under 1 nV/rtHz from 1 MHz up, where the loop no longer suppresses oscillator noise. At 100 kHz the filter resistor's own thermal noise dominates, but the loop suppresses the oscillator's phase there by more than 40 dB.

With the 38 GHz/V gain of the header and the nominal closed-loop shape, the first build's spectra gave an estimate of 0.5 ps rms of jitter from 10 kHz to 150 MHz with the filter and 33 ps without it. This is a hand estimate from the `.noise` spectra, not a loop simulation, and it was not redone for the stacked or the degenerated bias.
