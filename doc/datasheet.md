# Altone datasheet

Altone is a 4.8 GHz integer-N charge-pump PLL for the transmit clock of a 9.6 Gb/s half-rate serializer on ASAP7. It runs from a 300 MHz reference at N = 16, from 0.665 to 0.735 V and from -40 to 125 C. The design is pre-layout. Every figure here comes from the schematic (hand-written transistors on the ASAP7 predictive models with ideal R and C and 0.15 fF of wire on every local net), from the logic, or from NumPy, and says which run made it. No figure comes from an extracted layout, because no analog block is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 300 MHz reference |
| clk_out | out | 4.8 GHz output of the duty-cycle corrector, for eight DFFHQNx1 clock pins and 10 fF |
| fb | out | divided clock (fb_clk) for the logic |
| vctrl | analog | oscillator control voltage, for test |
| b0 to b3 | in | oscillator band, high switches load in (lower frequency) |
| icp0 to icp3 | in | pump current, 15 uA plus 5 uA a code step (15 to 90 uA) |
| p0 to p4 | in | divider program word, binary N from 8 to 31 |
| cal | in | forces vctrl to vmid for calibration |
| kv0, kv1 | in | step vmid by +60 mV (kv0) or -60 mV (kv1) for the gain calibration |
| start | in | high during reset, starts the ring and settles the header bias |
| code_up0 to code_up3, code_dn0 to code_dn3 | in | duty trim, never both non-zero |
| cmpclk, swap | in | duty comparator clock (ref/8) and input swap |
| cmpp, cmpn | out | duty comparator decision, cmpp high when the duty is above 50% |
| vdd, vss | supply | 0.70 V nominal |

`blocks/altone.sp` holds these as the ports of `altone`. The logic will drive every input through kit cells.

## Blocks

| Block | Function | Devices | Note |
|---|---|---|---|
| bias | constant-gm reference, 10 uA outputs, vbh through a 16 kHz filter, vmid with kv steps | 41 | `doc/bias.md` |
| pfd | NAND three-state detector, 51 ps reset delay at typical | 92 | `doc/pump.md` |
| cp, cp_amp | current-steering pump with replica-matched sink, two-stage unity-gain dump amplifier | 104, 29 | `doc/pump.md` |
| lpf | R1 8.5 k, C1 15 pF, C2 0.3 pF, R3 5 k, C3 0.1 pF | 0 | `doc/pump.md` |
| ring, loadbank, ringbuf | four-stage pseudo-differential ring, split header, 4-bit PMOS load bank, level restorer | 55, 4 (x8), 12 | `doc/oscillator.md` |
| div23, mmd_ext | four TSPC 2/3 cells with a parked fourth cell for N below 16 | 42 (x4), 34 | `doc/mmd.md` |
| dcc_buf, dcc_sense, strongarm | trimmed output buffer, two-pole sensor, StrongARM with input swap | 34, 0, 41 | `doc/dcc.md` |

The tone generator, MASH and p register are in `rtl/` and described in `doc/tone_generator.md`.

## Results

### Oscillator

From the `osc` bench of a `.ci/run` on a clean clone at commit 0d7c384, schematic. That run was stopped before its loop bench finished, after the `osc`, `mmd` and `logic` benches had completed.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| lowest frequency in the window (GHz) | 3.095 | 3.158 | 3.029 | at most 3.3 |
| highest frequency in the window (GHz) | 6.129 | 5.342 | 7.159 | at least 4.9 |
| least band overlap (%) | 54.7 | 19.8 | 60.3 | at least 10 |
| band at 4.8 GHz | 4 | 2 | 6 | |
| vctrl at 4.8 GHz (V) | 0.291 | 0.301 | 0.272 | 0.15 to 0.40 |
| Kvco at 4.8 GHz (GHz/V) | -2.24 | -0.97 | -3.38 | |
| Kvco spread over the window (%) | 4.4 | 3.3 | 9.6 | |
| oscillator supply power at 4.8 GHz (mW) | 1.14 | 1.03 | 1.40 | |
| frequency after release from the latched state (GHz) | 4.799 | 4.800 | 4.801 | at least 4.5 (own row) |

### Divider

From the `mmd` bench in the same CI run, schematic. Each corner plays every ordered pair of counts among 15 to 18, steady counts of 11 to 16, and one count each of 8 and 31, with p registered on fb by kit flip-flops.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| periods checked, miscounted | 28, 0 | 28, 0 | 28, 0 |
| clk to fb delay at N = 16 (ps) | 130.2 | 178.7 | 97.7 |
| shortest fb high time (input periods) | 4.00 | 4.00 | 4.00 |
| highest input frequency counted right, grid 3 to 9 GHz (GHz) | 9.0 | 9.0 | 9.0 |
| power at 4.8 GHz (mW) | 0.011 | 0.010 | 0.014 |

### Detector, pump and bias

From a hand-run detector-and-pump check (since replaced by the `pfdcp` bench) and scratch DC decks of the pump, run by hand without mismatch, schematic (`doc/pump.md` and `doc/bias.md` give the decks).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| Icp at code 3, UP / DN at vctrl = 0.275 V (uA) | 29.96 / 29.66 | 32.47 / 32.12 | 32.41 / 31.96 |
| reset delay of the detector (ps) | 51 | 71 | 38 |
| expected static phase error, no mismatch (ps) | -5.9 | -6.5 | -4.5 |
| vbh noise at 1 MHz with the filter, without it (nV/rtHz) | 1.65, 50.7 | | |
| bias, detector, pump and amplifier power (uW) | 125 | 127 | 141 |

The rows above were measured on the first build's pump and amplifier. The `pump` bench (`signoff sim signoff/altone.toml pump --corner NAME`, schematic) gives the present ones.

| Figure, `pump` bench | typical | slow_hot | fast_cold |
|---|---|---|---|
| Icp at code 15, mean at 0.275 V (uA) | 89.19 | 96.30 | 96.45 |
| worst sink and source mismatch at code 15, vctrl 0.15 to 0.40 V (%) | 0.44 | 0.37 | 0.40 |
| amplifier offset step between vmid + 60 mV and vmid - 60 mV (mV) | 0.06 | 0.02 | 0.06 |
| step between the calibration levels (mV) | 120.0 | 114.0 | 126.0 |
| vctrl settling within 1 mV after a kv step (ns) | 50 | 161 | 30 |

With ten fixed mismatch seeds, from `signoff sim signoff/altone.toml pfdcp --corner NAME` with the bench of commit 3a8b52b, schematic, icp code 3. The spur is estimated from the vctrl ripple through Kvco (`doc/pump.md`).

| Figure, worst seed | typical | slow_hot | fast_cold |
|---|---|---|---|
| static phase error (ps) | -24.25 | -27.32 | -21.07 |
| reference spur (dBc) | -78.32 | -85.93 | -74.06 |
| charge gain at code 3, range over the seeds (fC/ns) | 19.4 to 42.8 | 26.2 to 42.1 | 18.2 to 47.6 |

With the wire loads doubled (`--at cwire=0.3e-15`) at typical, the worst seed gives -29.27 ps and -74.43 dBc.

### Duty-cycle corrector

From `benches/dcc_check.tcl` run by hand at each corner, schematic, no mismatch. The trim logic and the `dcc` bench are not built, so no trimmed duty is reported.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| untrimmed duty at the mid code (%) | 48.83 | 45.57 | 50.10 |
| trim range down / up (%) | 7.92 / 7.89 | 10.50 / 13.29 | 6.75 / 5.53 |
| mean / largest trim step (%) | 0.53 / 0.90 | 0.79 / 1.37 | 0.41 / 0.74 |
| sensed ripple (mV peak to peak) | 0.44 | 0.40 | 0.69 |
| corrector power at the mid code (mW) | 0.223 | 0.170 | 0.294 |

### Closed loop

From `signoff sim signoff/altone.toml loop --corner NAME` at each corner with the loop bench of commit 7ae584d, schematic. The settling run has the transistor bias, detector, pump, amplifier and filter around an oscillator and divider fitted at the corner. The transistor runs are the whole loop for ten reference cycles with a +50 ps and a -50 ps step. `doc/loop.md` gives the method and every figure.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| locked cycles at the end of the settling run | 105 | 66 | 115 | at least 30 |
| static phase error (ps) | -8.6 | -10.4 | -7.2 | within 40 |
| oscillator periods miscounted in the transistor runs | 0 | 0 | 0 | 0 |
| share of a 50 ps step removed in ten cycles (%) | 76.7 | 47.7 | 91.7 | at least 10 |
| largest gap to the loop model over those cycles (% of the step) | 10.0 | 5.7 | 12.7 | at most 20 |
| PLL supply power at 4.8 GHz, corrector included (mW) | 1.47 | 1.31 | 1.85 | at most 16 at typical |
| Kvco at the lock point (GHz/V) | -2.41 | -1.02 | -3.72 | |
| Icp at code 3, sink / source at the lock voltage (uA) | 29.9 / 29.6 | 32.4 / 32.0 | 32.4 / 32.0 | |

The loop gain is not calibrated yet, so Icp stays at code 3 at every corner and the settling time follows Kvco (the model settles within 0.25 ps of a 100 ps step in 505, 716 and 321 ns).

### Tone generator and MASH

From the `logic` bench in the same run (Icarus against the NumPy reference). The RTL matches the reference in every bit over 131072 samples of each tone. The spurious-free range over those samples is 67.4 dB for the 1 MHz tone and 82.7 dB for the 20 MHz tone. Over 2^20 samples, from NumPy alone, the 1 MHz tone reaches 57.3 dB, with its worst spurs 2.9 kHz from the tone.

## Open items

The rows and parts that are not built or not met stand in `signoff/pending`, each with its reason. The largest are the noise part of the phase-domain model (bandwidth, phase margin, jitter, self-test bandwidth), the gain calibration, the rest of the logic with its bench, reset test and flow, the mismatch benches for the reference spur and the trimmed duty cycle, area, and the margins with doubled wire loads.
