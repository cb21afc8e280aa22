# Bias

The bias block is a constant-gm reference that feeds the pump, the pump amplifier and the main header of the ring. It also gives vmid, the voltage that `cal` forces onto the loop filter. Everything is hand-written ASAP7 transistors with ideal resistors and capacitors scaled by rscale and cscale.

| Port | Direction | Function |
|---|---|---|
| ibias_cp | out | 10 uA sourced into the pump's input diode |
| ibias_amp | out | 10 uA sourced into the amplifier's input diode |
| vbh | out | filtered gate voltage for the ring's main header |
| vmid | out | 0.275 V at 0.70 V supply, for calibration |
| start | in | high during reset, bypasses the vbh filter |
| vdd, vss | supply | |

`.subckt bias ibias_cp ibias_amp vbh vmid start vdd vss`, 25 transistors.

## Core

Two nmos_lvt devices in a 1:4 ratio (2 and 8 fins) with 7.6 k in the source of the wide one set the core current, and a 4-fin pmos_lvt mirror closes the loop. The devices run in moderate inversion, so the current is close to constant over the corners: the temperature rise at slow_hot and the 20% larger resistor nearly cancel. Two further 4-fin PMOS outputs source ibias_cp and ibias_amp.

The start-up circuit senses the NMOS gate. While it is low, a stack of three single-fin pmos_rvt devices pulls the gate of `nkick` high, and `nkick` passes current from the PMOS gate into the NMOS gate. Once the core runs, a 4-fin NMOS on the core gate pulls that node to a few mV and the stack draws about 1 uA. The core does not use `start`, and it came up at supply ramps of 10 ns, 200 ns and 10 us at every corner.

## Header reference

`npref` is a diode-connected pmos_lvt of 8 fins carrying 40 uA (5 uA a fin), sunk by an NMOS mirror of the core. The ring's main header mirrors it, so a header device of the same density carries the same current a fin. Its gate reaches vbh through a 500 k, 20 pF low-pass (pole at 16 kHz, well below the 7 MHz loop bandwidth). The capacitor returns to vdd, so supply noise above the pole leaves the header's gate-source voltage unchanged.

While `start` is high a transmission gate shorts the resistor and a second 8-fin leg of the same density doubles the current into the capacitor. The second leg is switched at its gates, so both legs see the same drain voltage and vbh does not step when `start` falls. With a 10 ns supply ramp and `start` high, vbh is within 1 mV of its final value at 0.23 us at typical, 0.30 us at slow_hot and 0.15 us at fast_cold. Without `start` the filter takes about 10 us.

## vmid

vmid is a resistive divider from vdd (106 k over 69 k, 4 uA) filtered by 5 pF. It follows the supply, so it is 0.276 V at 0.70 V, 0.262 V at 0.665 V and 0.290 V at 0.735 V. Both resistors scale together, so rscale does not move it.

## Results

Schematic, operating point with the pump and amplifier diodes and a 500-fin header on vbh (scratch deck of the bias alone, each corner).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| core current (uA) | 9.90 | 10.67 | 10.55 |
| ibias_cp, ibias_amp (uA) | 9.91 | 10.68 | 10.55 |
| header reference current (uA) | 39.6 | 41.8 | 42.9 |
| vbh (V) | 0.338 | 0.299 | 0.369 |
| vmid (V) | 0.276 | 0.262 | 0.290 |
| supply current (uA) | 83.7 | 88.1 | 90.9 |
| power (uW) | 58.6 | 58.6 | 66.8 |

## Noise at vbh

`benches/bias_noise.sp` runs `.noise` at typical on vbh and on the diode node before the filter. It is a plain ngspice deck: run it from a folder whose `.spiceinit` loads the BSIM-CMG OSDI model (`ngspice -b benches/bias_noise.sp`). It takes under a second. Note that KLU must stay off for `.noise`, which is the default.

| Frequency | vbh (nV/rtHz) | before the filter (nV/rtHz) |
|---|---|---|
| 100 kHz | 21.6 | 104 |
| 1 MHz | 1.65 | 50.7 |
| 10 MHz | 0.158 | 41.7 |

The unfiltered noise is dominated by the core current noise mirrored into the reference and is four times the 10 nV/rtHz that the jitter budget assumed. The filter brings it well under 1 nV/rtHz from 1 MHz up, where the loop no longer suppresses oscillator noise. At 100 kHz the filter resistor's own thermal noise dominates, but the loop suppresses the oscillator's phase there by more than 40 dB.

With the 38 GHz/V gain of the header and the nominal closed-loop shape, we estimate 0.5 ps rms of jitter from 10 kHz to 150 MHz with the filter and 33 ps without it. This is a hand estimate from the `.noise` spectra, not a loop simulation.
