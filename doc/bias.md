# Bias

The bias block is a constant-gm reference that feeds the pump, the pump amplifier and the main header of the ring. It also gives vmid, the voltage that `cal` forces onto the loop filter. Everything is hand-written ASAP7 transistors with ideal resistors and capacitors scaled by rscale and cscale.

| Port | Direction | Function |
|---|---|---|
| ibias_cp | out | 10 uA sourced into the pump's input diode |
| ibias_amp | out | 10 uA sourced into the amplifier's input diode |
| vbh | out | filtered gate voltage for the ring's main header |
| vmid | out | 0.275 V at 0.70 V supply, stepped by kv0 and kv1 for the gain calibration |
| start | in | high during reset, bypasses the vbh filter |
| kv0, kv1 | in | kv0 raises vmid by 60 mV, kv1 lowers it by 60 mV |
| vdd, vss | supply | |

`.subckt bias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss`, 41 transistors.

## Core

Two nmos_lvt devices in a 1:4 ratio (2 and 8 fins) with 7.6 k in the source of the wide one set the core current, and a 4-fin pmos_lvt mirror closes the loop. The devices run in moderate inversion, so the current is close to constant over the corners: the temperature rise at slow_hot and the 20% larger resistor nearly cancel. Two further 4-fin PMOS outputs source ibias_cp and ibias_amp.

The start-up circuit senses the NMOS gate. While it is low, a stack of three single-fin pmos_rvt devices pulls the gate of `nkick` high, and `nkick` passes current from the PMOS gate into the NMOS gate. Once the core runs, a 4-fin NMOS on the core gate pulls that node to a few mV and the stack draws about 1 uA. The core does not use `start`, and it came up at supply ramps of 10 ns, 200 ns and 10 us at every corner.

## Header reference

`npref` is a diode-connected pmos_lvt of 8 fins carrying 40 uA (5 uA a fin), sunk by an NMOS mirror of the core. The ring's main header mirrors it, so a header device of the same density carries the same current a fin. Its gate reaches vbh through a 500 k, 20 pF low-pass (pole at 16 kHz, well below the 7 MHz loop bandwidth). The capacitor returns to vdd, so supply noise above the pole leaves the header's gate-source voltage unchanged.

While `start` is high a transmission gate shorts the resistor and a second 8-fin leg of the same density doubles the current into the capacitor. The second leg is switched at its gates, so both legs see the same drain voltage and vbh does not step when `start` falls. With a 10 ns supply ramp and `start` high, vbh is within 1 mV of its final value at 0.23 us at typical, 0.30 us at slow_hot and 0.15 us at fast_cold. Without `start` the filter takes about 10 us.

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

Schematic, operating point with the pump and amplifier diodes and a 500-fin header on vbh (scratch deck of the bias alone, each corner).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| core current (uA) | 9.90 | 10.67 | 10.55 |
| ibias_cp, ibias_amp (uA) | 9.91 | 10.68 | 10.55 |
| header reference current (uA) | 39.6 | 41.8 | 42.9 |
| vbh (V) | 0.338 | 0.299 | 0.369 |
| vmid (V), kv = 00 | 0.275 | 0.261 | 0.289 |
| supply current (uA) | 83.7 | 88.1 | 90.9 |
| power (uW) | 58.6 | 58.6 | 66.8 |

The supply current and power rows were measured with the first vmid divider of 175 k. The tap string draws 6.0, 4.7 and 7.9 uA more at typical, slow_hot and fast_cold.

## Noise at vbh

`benches/bias_noise.sp` runs `.noise` at typical on vbh and on the diode node before the filter. It is a plain ngspice deck that finds the models through `$PDK_ROOT`: run it from a folder whose `.spiceinit` loads the BSIM-CMG OSDI model (`ngspice -b benches/bias_noise.sp`). It takes under a second. Note that KLU must stay off for `.noise`, which is the default.

| Frequency | vbh (nV/rtHz) | before the filter (nV/rtHz) |
|---|---|---|
| 100 kHz | 21.6 | 104 |
| 1 MHz | 1.65 | 50.7 |
| 10 MHz | 0.158 | 41.7 |

The unfiltered noise is dominated by the core current noise mirrored into the reference and is four times the 10 nV/rtHz that the jitter budget assumed. The filter brings it well under 1 nV/rtHz from 1 MHz up, where the loop no longer suppresses oscillator noise. At 100 kHz the filter resistor's own thermal noise dominates, but the loop suppresses the oscillator's phase there by more than 40 dB.

With the 38 GHz/V gain of the header and the nominal closed-loop shape, we estimate 0.5 ps rms of jitter from 10 kHz to 150 MHz with the filter and 33 ps without it. This is a hand estimate from the `.noise` spectra, not a loop simulation.
