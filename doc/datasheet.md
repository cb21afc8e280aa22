# Altone datasheet

Altone is a 4.8 GHz integer-N charge-pump PLL for the transmit clock of a 9.6 Gb/s half-rate serializer on ASAP7. It runs from a 300 MHz reference at N = 16, from 0.665 to 0.735 V and from -40 to 125 C. The design is pre-layout. Every figure here comes from the schematic (hand-written transistors on the ASAP7 predictive models with ideal R and C and 0.15 fF of wire on every local net), from the logic, or from NumPy, and says which run made it. No figure comes from an extracted layout, because no analog block is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 300 MHz reference |
| clk_out | out | 4.8 GHz output of the duty-cycle corrector, for eight DFFHQNx1 clock pins and 10 fF |
| fb | out | divided clock (fb_clk) for the logic |
| clk4 | out | oscillator over four, from the divider's second cell, for the gain calibration's counter |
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

`blocks/altone.sp` holds these as the ports of `altone`. The control logic (`rtl/altone_logic.sv`, `doc/logic.md`) drives every digital input from a flip-flop, and the benches drive them through kit cells. Its own ports and registers are in `doc/logic.md`.

## Blocks

| Block | Function | Devices | Note |
|---|---|---|---|
| bias | constant-gm reference, 10 uA outputs, vbh through a 16 kHz filter, vmid with kv steps | 41 | `doc/bias.md` |
| pfd | NAND three-state detector, 51 ps reset delay at typical | 92 | `doc/pump.md` |
| cp, cp_amp | current-steering pump with replica-matched sink, two-stage unity-gain dump amplifier | 104, 29 | `doc/pump.md` |
| lpf | R1 8.5 k, C1 15 pF, C2 0.3 pF, R3 5 k, C3 0.1 pF | 0 | `doc/pump.md` |
| ring, loadbank, ringbuf | four-stage pseudo-differential ring, split header, 4-bit PMOS load bank, level restorer | 57, 4 (x8), 12 | `doc/oscillator.md` |
| div23, mmd_ext | four TSPC 2/3 cells with a parked fourth cell for N below 16 | 42 (x4), 34 | `doc/mmd.md` |
| dcc_buf, dcc_sense, strongarm | trimmed output buffer, two-pole sensor, StrongARM with input swap | 34, 0, 41 | `doc/dcc.md` |

The control logic is in `rtl/` and described in `doc/logic.md`, the tone generator, MASH and p register in `doc/tone_generator.md`.

## Results

Every figure in this section comes from the `.ci/run` on a clean clone at commit f21f3d1, pinned to two cores ("CI run"), one bench at each corner, unless a table names another run. Analog figures are from the schematic, model figures from the phase-domain model with its parameters measured by the same bench at the same corner, and logic figures from Icarus.

### Oscillator

From the `osc` bench.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| lowest frequency in the window (GHz) | 3.226 | 3.244 | 3.197 | at most 3.3 |
| highest frequency in the window (GHz) | 6.412 | 5.559 | 7.156 | at least 4.9 |
| least band overlap (%) | 57.53 | 37.12 | 45.13 | at least 10 |
| frequency after release from the latched state (GHz) | 4.822 | 4.803 | 4.807 | at least 4.5 (own row) |

At the crossings, through the project's rows: at slow and cold (slow_hot at -40 C) band 0, which switches in no load and so is the fastest band, reaches 4.985 GHz at the low end of the window (`osc_fastest` bench), and at fast and hot at 0.665 V (fast_cold at 125 C) the slowest band stays at 3.813 GHz, above the 3.3 GHz of osc_low (pending), with 19.99 % of band overlap. `doc/oscillator.md` gives the four crossings and the design.

### Divider

From the `mmd`, `mmd_steady` and `mmd_stream` benches. `mmd` plays every ordered pair of counts among 15 to 18 and steady counts of 11 to 16, `mmd_steady` two counts of 15 and the 16 after them, and `mmd_stream` a 16-count stretch of the MASH stream and the speed points. Each word reaches the p pins on fb through a kit flip-flop and kit inverters (`doc/mmd.md`).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| periods checked, `mmd` | 25 | 25 | 25 |
| miscounted periods, `mmd` | 0 | 0 | 0 |
| miscounted periods, `mmd_steady` | 0 | 0 | 0 |
| periods checked, `mmd_stream` | 17 | 17 | 17 |
| miscounted periods, `mmd_stream` | 0 | 0 | 0 |
| clk to fb delay at N = 16 (ps) | 131.6 | 178.6 | 96.95 |
| highest input frequency counted right at N = 15 and 16, grid 3 to 9 GHz (GHz) | 9 | 7 | 9 |
| clk4 duty at 9 GHz (%) | 49.85 | 49.46 | 49.91 |

### Pump and gain calibration

From the `pump` bench, without mismatch.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| worst sink and source mismatch at code 15, vctrl 0.15 to 0.40 V (%) | 0.44 | 0.37 | 0.4 | at most 5 (own row) |
| amplifier offset step between vmid + 60 mV and vmid - 60 mV (mV) | 0.059 | 0.017 | 0.056 | at most 2 (own row) |
| step between the calibration levels (mV) | 120 | 114 | 126 | |
| vctrl settling within 1 mV after a kv step (ns) | 50 | 160.7 | 29.6 | at most 213 (own row) |

From the `model` bench, which runs the calibration as the logic does: vctrl held by the pump's amplifier at the two kv levels, the oscillator's frequency there, the clk4 counts over 512 reference cycles, and the icp code from the table.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| band, lock voltage (V) | 6, 0.252 | 3, 0.3011 | 7, 0.2974 |
| Kvco at the lock voltage (GHz/V) | -2.175 | -1.402 | -2.858 |
| clk4 counts at kv = 01 / 10 | 1951, 2077 | 2037, 2096 | 1953, 2094 |
| count difference D | 126 | 59 | 141 |
| icp code, Icp at the lock voltage (uA) | 2, 25.11 | 7, 53.85 | 1, 21.54 |
| loop gain against the design gain (30 uA at -2.0 GHz/V, N = 16) | 0.91 | 1.259 | 1.026 |

The calibration measures Kvco over N and not the pump's current, so the pump's spread with mismatch and at the crossed corners reaches the loop gain (`signoff/pending`).

### Detector and pump with mismatch

From the `pfdcp` bench, ten fixed mismatch seeds at the calibrated lock voltage with icp code 3. Each seed draws the thresholds of every device of the detector, pump, amplifier, bias and ring header, keyed by instance path. The spur is estimated from the vctrl ripple through Kvco.

| Figure, worst seed | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| static phase error (ps) | -14.75 | -16.47 | 11.82 | within 40 |
| reference spur (dBc) | -77.60 | -85.08 | -75.83 | at most -35 |

### Duty-cycle corrector

From `benches/dcc_check.tcl` run by hand at each corner with the first build, schematic, no mismatch. The trim logic is built (`rtl/dcc_trim.sv`), but the `dcc` bench that runs it on measured staircases is not, so no trimmed duty is reported.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| untrimmed duty at the mid code (%) | 48.83 | 45.57 | 50.10 |
| trim range down / up (%) | 7.92 / 7.89 | 10.50 / 13.29 | 6.75 / 5.53 |
| mean / largest trim step (%) | 0.53 / 0.90 | 0.79 / 1.37 | 0.41 / 0.74 |
| sensed ripple (mV peak to peak) | 0.44 | 0.40 | 0.69 |
| corrector power at the mid code (mW) | 0.223 | 0.170 | 0.294 |

### Loop model

From the `model` bench. Bandwidth and phase margin are taken over N = 11 to 16 with the calibrated icp at each N. Jitter is integrated from 10 kHz to 150 MHz at 4.8 GHz and is an estimate from simulated sensitivities and device noise. Flicker comes from the BSIM-CMG defaults, because the ASAP7 cards set no noise parameters, and the last line shows the jitter with flicker 10 dB higher. The divider and detector floor is stated (-150 dBc/Hz at the detector input), not measured, and so is the reference's floor. With the count difference one off, the rule picks the same code at typical and fast_cold, and at slow_hot code 8 (loop gain 1.379) for a difference one lower.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| bandwidth, least and greatest over N (MHz) | 5.887, 7.151 | 11.76, 12.96 | 6.484, 7.778 | 4 to 14 |
| phase margin, least over N (deg) | 64.99 | 63.84 | 59.68 | at least 45 |
| jitter (ps rms) | 1.423 | 1.553 | 1.356 | at most 5 |
| jitter from the ring (ps) | 0.7782 | 0.7235 | 0.6289 | |
| jitter from the pump (ps) | 0.9113 | 1.29 | 0.7586 | |
| jitter from R1 and R3 (ps) | 0.5173, 0.4128 | 0.335, 0.2752 | 0.5686, 0.4494 | |
| jitter from vbh and the bias (ps) | 0.3698 | 0.1296 | 0.5712 | |
| jitter from the reference (ps) | 0.09793 | 0.1125 | 0.1002 | |
| jitter from the divider and detector (ps) | 0.07458 | 0.0919 | 0.07648 | |
| jitter with flicker 10 dB higher (ps) | 3.169 | 4.141 | 2.985 | |
| bandwidth inferred by the self-test (MHz) | 6.549 | 10.49 | 6.233 | |
| its error against the model's own bandwidth (%) | 2.216 | 12.15 | 3.862 | at most 15 |
| lock from reset (us, stretch) | 10.10 | 10.52 | 10.01 | at most 4 |

The two 512-cycle counts of the gain calibration take 3.41 us of that time (`doc/model_bench.md`).

`doc/plots/phase_noise_typical.png` shows the output phase noise by source at typical, from the same run.

### Closed loop

From the `loop` bench. The settling run has the transistor bias, detector, pump, amplifier and filter around an oscillator and divider fitted at the corner, and starts from the calibrated code and the transistor pair's preset voltage. The transistor runs are the whole loop for ten reference cycles with a +50 ps and a -50 ps step. `doc/loop.md` gives the method.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| locked cycles at the end of the settling run | 52 | 86 | 63 | at least 30 |
| growth of the settling run's error over its first 12 cycles (% of the step) | 0 | 0 | 0 | at most 10 (own row) |
| static phase error (ps) | -2.578 | -5.494 | 1.669 | within 40 |
| oscillator periods miscounted in the transistor runs | 0 | 0 | 0 | 0 |
| share of a 50 ps step removed in ten cycles (%) | 63.19 | 83.93 | 59.24 | at least 10 |
| largest gap to the loop model over those cycles (% of the step) | 7.18 | 10.44 | 5.35 | at most 20 |
| drift of the half sum (ps a cycle) | 0.0041 | 0.1508 | 0.0104 | at most 0.5 (own row) |
| PLL supply power at 4.8 GHz, corrector included (mW) | 1.681 | 1.448 | 2.005 | at most 16 at typical |

### Logic

From the `logic` and `reset` benches (Icarus, no SPICE corner). The logic bench closes the logic's loops around stand-ins of the oscillator, divider, pump, filter and corrector and ran 31 cases with 0 failed checks. The gain calibration counts over 512-cycle windows, so one clk4 edge at each end of a count leaves D within 4% at slow_hot (`doc/logic_bench.md`). The reset test left 0 outputs unknown. The tone and MASH streams match the NumPy reference in every bit over 131072 samples of each tone, with 67.4 dB of spurious-free range over those samples.

## Open items

The rows and parts that are not built or not met stand in `signoff/pending`, each with its reason. In this run they are the trimmed duty (the `dcc` bench), the flow and its rows, osc_low at fast and hot at 0.665 V, the oscillator's operating point at -40 C, the crossings of the other blocks, the pump current that the calibration does not measure, the model per N, the divider and detector floor and the reference floor, both stated, the logic's real load on fb, area, the margins with doubled wire loads, the layout fault and the CPU budget.
