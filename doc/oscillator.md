# Oscillator

The oscillator is a four-stage pseudo-differential inverter ring under a split PMOS header, with a four-bit switched load on each of its eight nodes and a buffer that restores the clock to full swing on vdd. All files are hand-written ASAP7 transistors.

| File | Subcircuit ports |
|---|---|
| blocks/ring.sp | ring vctrl vbh start hr0 hr1 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd vss |
| blocks/loadbank.sp | loadbank node b0 b1 b2 b3 vss |
| blocks/ringbuf.sp | ringbuf inp inn out vdd vss |
| blocks/vco.sp (level) | vco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd vss |

The level holds one ring, eight load banks and the buffer, which taps stage 2. It has 121 transistors (ring 77, each load bank 4, buffer 12), the vv capacitor, the bit decoupling capacitors and the wire loads. `hr0` and `hr1` are static controls from the logic, like the band bits, and `altone` passes them through to the level.

## Ring

Each stage is two inverters, one for each side, with a pair of cross-coupled keepers between the two outputs. Stages 1 to 3 take outp to outp and outn to outn. The return is crossed (outp3 drives outn0 and outn3 drives outp0), so the differential loop inverts and the ring runs at eight stage delays.

- The inverters are super-low-threshold stacks of two 160-fin devices, which gives a 40 nm gate against flicker noise.
- The keepers are single 20-fin devices, a quarter of the stacked inverter.
- The ring runs from a virtual supply vv of about 0.44 V at typical, so it is starved lightly and the header stays in saturation at 0.665 V.
- A 1 pF capacitor holds vv over a cycle.

## Header

The main header mirrors the reference in the bias block, an 8-fin pmos_lvt diode at 40 uA. Every part of it is a stack of two pmos_lvt devices, which keeps the mirrored current within 4% over the corners. A single device gave 13% more at fast_cold than at slow_hot, because vv sits only about 0.23 V below vdd at slow_hot.

The main header, the limiter of the fine branch and the fine device are each split into a fixed part and two segments, so that the coarse step `hr<1:0>` sets their size together:

| Part | Main header fins (each device of the stack) | Limiter fins (each device of the stack) | Fine device fins | Share of the nominal main current | On when |
|---|---|---|---|---|---|
| fixed | 420 | 224 | 42 | 0.70 | always |
| segment 0 | 90 | 80 | 30 | 0.15 | hr0 high |
| segment 1 | 180 | 96 | 18 | 0.30 | hr1 high |

The four codes give 0.70, 0.85, 1.00 and 1.15 of the nominal main current for hr = 00, 01, 10 and 11. Code 10 is nominal and has the 600, 320 and 60 fins of the earlier unsplit header, about 1.3 mA in the main part at typical. The steps are numbered 0 to 3 by their code in the benches. Each fine segment sits under its own limiter segment, so it carries current only when its segment is on.

Each group of segments shares one gate bus and is switched at its gates, as the pump's segments are. A transmission gate passes vbh to the bus when its bit is high, and a single-fin PMOS pulls the bus to vdd when it is low. Neither path carries DC current. Local inverters make the complement of each bit for its gate. The pass carries the segments' gate leakage, and a one-fin pass dropped enough of vbh on the bus to lower the frequency by 0.1% at typical (band 5, scratch deck), so the passes have 6 and 12 fins, about one fin for every 50 fins on the bus.

The limiter and the fine device step with the main header, so each step is close to a scaled copy of the nominal one. Segment 0 carries more than its share of the fine branch (half the nominal fine device against 0.15 of the main header). At the fast-and-hot crossing at 0.665 V the fine device has little headroom, and more main current raises vv and narrows the band spans, so step 11 needs the larger fine share to keep its bands overlapping. Segment 0 is on only in steps 01 and 11, so the nominal step does not move. The builds tried on the way are in the failure note on the top step's band overlap.

The fine branch caps at about half the main current and follows the reference.

- Where the fine device is strong (fast transistors, cold, high supply) the cap holds the top of the range at 0.15 V.
- Where it is weak (slow transistors, hot, 0.665 V) it works below the cap, and its size keeps the band spans wide enough to overlap.

The first build had a bare 20-fin fine device on vdd. At the fast-and-hot crossing at 0.665 V its gain fell to -1.06 GHz/V and adjacent bands left a gap, and at slow and cold the top of the range stayed below 4.9 GHz.

## Start

While `start` is high, `nstart_dn` pulls outp0 to vss and `nstart_up` connects outn0 to vv. Both are 96-fin NMOS with `start` on their gates, so they override the stage 0 inverters and the ring holds a static state that is not the common-mode latch. The ring oscillates as soon as `start` falls. Without the start pulse the latch is stable (see the failure note on the latch). Two NMOS devices that are always off give the other side of stage 0 the same load.

For a clean start at a known phase in a loop deck:

- hold `start` high through the operating point and release it with a 20 ps edge;
- give the operating point a `.nodeset` of the start state, outp0 = 0, outn0 = 0.35 V, outp1 = 0.35 V, outn1 = 0, outp2 = 0, outn2 = 0.35 V, outp3 = 0.35 V, outn3 = 0 (in the level these nets are `xvco.outp0` and so on), with `rshunt=1e9` and KLU. An `.ic` of the same state stopped the operating point at -40 C (see the failure note on the operating point at -40 C);
- if the operating point still fails, try again with 0.3 V for the high nodes and then with the sparse solver.

The phase of `clk` is then set by the release of `start`. At typical in band 4 the first rising edge of `clk` comes 150 ps after the release, and the frequency over edges 3 to 6 is within 0.1% of that over edges 15 to 18.

At -40 C the operating point is found only by source stepping, and a few bands fail from one guess and solver but not from another. The switched loads cause this, because the internal nodes of their devices that are off carry almost no conductance at -40 C. We also built a start state without the fight, with stage 0 tri-stated by `start` and the header current sunk from vv, and it converged no better, so the ring keeps its start devices.

## Load bank

Each load is a pmos_slvt whose gate is the ring node and whose drain, source and bulk are the band bit. A high bit inverts the channel under the whole swing of the node and switches the load in. A low bit leaves only the overlap and fringe capacitance, about 0.55 of the switched step. The unit is 88 fins, and the bits weigh 88, 176, 352 and 704 fins. No node of the bank floats.

The band bits carry the channel charge of the loads. The eight ring nodes are spread evenly in phase, so this current cancels on each bit line at the fundamental. Each bank also places 125 fF on each bit, 1 pF on each bit line in all, which keeps the bits quiet while the ring starts from an uneven state.

## Buffer

The buffer input pair uses 8-fin nmos_slvt pull-downs and 4-fin pmos_rvt pull-ups. The pull-ups stay nearly off with vv on their gates, so the ratioed pair still reaches vss. A cross-coupled pair of 2-fin inverters restores both internal nodes to the rails, and a 6-fin inverter drives `clk`. A spare inverter loads the other internal node the same way, which keeps the duty cycle near 50%.

## Results

From `signoff sim signoff/altone.toml osc --corner NAME` with `--at` for the crossings (`--at temp=-40` on slow_hot, `--at temp=125 --at vdd=0.665` on fast_cold, `--at rscale=0.8 --at cscale=0.8` on slow_hot, `--at rscale=1.2 --at cscale=1.2` on fast_cold), ring at commit 8a8f391, schematic. The figures of the first table are at the nominal step (hr = 10). The gain is the slope at vmid of the band nearest 4.8 GHz, and the lock vctrl gives 4.8 GHz in that band. Power is at the 4.8 GHz point. Up to nine benches ran side by side on three cores, so the CPU times are higher than a run alone would give.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|
| osc_low (GHz), at most 3.3 | 3.226 | 3.244 | 3.197 | 2.394 | 3.813 | 3.717 | 2.470 |
| osc_high (GHz), at least 4.9 | 6.412 | 5.559 | 7.156 | 4.986 | 7.267 | 6.100 | 5.549 |
| band_overlap (%), at least 10 | 57.5 | 37.1 | 45.1 | 74.3 | 19.8 | -10.8 | 26.0 |
| band nearest 4.8 GHz | 6 | 3 | 7 | 0 | 9 | 7 | 2 |
| lock vctrl (V) | 0.235 | 0.302 | 0.278 | 0.232 | 0.295 | 0.157 | 0.279 |
| Kvco at vmid (GHz/V) | -2.34 | -1.25 | -2.37 | -3.38 | -1.38 | -0.70 | -1.74 |
| Kvco spread over the window (%) | 26 | 21 | 55 | 33 | 21 | 18 | 70 |
| ring current (mA) | 1.81 | 1.60 | 2.01 | 1.09 | 2.54 | 2.04 | 1.33 |
| ring power (mW) | 1.26 | 1.07 | 1.47 | 0.73 | 1.69 | 1.36 | 0.98 |
| frequency after start from the latch (GHz) | 4.826 | 4.803 | 4.807 | 4.848 | 4.806 | 4.799 | 4.808 |
| clk duty cycle (%) | 49.3 | 49.3 | 49.0 | 49.1 | 49.9 | 50.3 | 48.1 |
| operating points run again (`op_retries`) | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| decks run again at 1.5 ps (`step_retries`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bench CPU time (s) | 226 | 227 | 220 | 204 | 207 | 228 | 245 |

The nominal step matches the unsplit header. Against the bench of the previous commit run the same way at typical (scratch run), low_ghz, high_ghz and overlap_pct agree within 0.001 GHz and 0.01 point, Kvco within 0.1%, and 31 of the 32 sweep points within 0.011%. The first segment settles for 0.95 ns after the release of `start`, and there the segment buses, which follow vbh through their passes, can leave up to 0.15% of frequency that a longer run removes. Band 12 at 0.40 V moved by -0.125%, and the vmid point of band 6 by -0.11% (at 1.6 and 3 ns the two rings agreed within 0.003% there, scratch decks). This moves the lock vctrl at typical from 0.237 to 0.235 V and the Kvco spread from 28 to 26%.

The buffer draws 0.020 to 0.042 mW in every case, and the swing without start stays below 30 uV.

### Coarse steps

Each step's range is taken from bands 0 and 15 at both window ends (nominal step from its full sweep). The ratios are geometric means over those four points.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|
| step 00 range (GHz) | 2.59 to 5.34 | 2.70 to 4.81 | 2.53 to 5.87 | 1.87 to 4.02 | 3.18 to 6.33 | 3.23 to 5.47 | 1.93 to 4.46 |
| step 01 range (GHz) | 2.99 to 6.06 | 3.04 to 5.33 | 2.96 to 6.70 | 2.18 to 4.65 | 3.57 to 6.98 | 3.53 to 5.91 | 2.28 to 5.16 |
| step 10 range (GHz) | 3.23 to 6.41 | 3.24 to 5.56 | 3.20 to 7.16 | 2.39 to 4.99 | 3.81 to 7.27 | 3.72 to 6.10 | 2.47 to 5.55 |
| step 11 range (GHz) | 3.56 to 6.95 | 3.49 to 5.90 | 3.56 to 7.82 | 2.67 to 5.50 | 4.11 to 7.69 | 3.91 to 6.36 | 2.77 to 6.13 |
| lowest over the steps (GHz) | 2.592 | 2.703 | 2.533 | 1.874 | 3.176 | 3.230 | 1.932 |
| top, band 0 at hr = 11 and 0.15 V (GHz) | 6.950 | 5.898 | 7.818 | 5.501 | 7.688 | 6.359 | 6.126 |
| ratio 01/00 | 1.144 | 1.117 | 1.156 | 1.161 | 1.114 | 1.087 | 1.169 |
| ratio 10/01 | 1.069 | 1.055 | 1.074 | 1.085 | 1.054 | 1.042 | 1.079 |
| ratio 11/10 | 1.094 | 1.068 | 1.104 | 1.109 | 1.068 | 1.047 | 1.113 |
| steps_overlap_pct (%), at least 10 | 320 | 435 | 389 | 217 | 525 | 718 | 494 |

The steps are not evenly spaced. Step 01 adds segment 0 with its large fine share to step 00, so the ratio 01/00 is the largest, and 10/01 the smallest. Every pair of adjacent steps shares several band spans, so the coarse step can never leave a gap. The highest frequency of any band and step is band 0 at hr = 11 and 0.15 V: 7.818 GHz at fast_cold and 7.688 GHz at the fast-and-hot crossing, both below the 9 GHz that the divider's speed row checks.

At the fast-and-hot crossing `osc_steps` swept every band of every step (487.5 CPU-seconds):

| Step (hr) | lowest (GHz) | highest (GHz) | least band overlap (%) |
|---|---|---|---|
| 00 | 3.176 | 6.334 | 35.5 |
| 01 | 3.574 | 6.981 | 33.8 |
| 10 | 3.813 | 7.267 | 19.8 |
| 11 | 4.109 | 7.688 | 12.4 |

The crossing's rows are judged over all four steps: osc_low_fast_hot gives 3.176 GHz (at most 3.3) and band_overlap_fast_hot 12.4% (at least 10). The worst pair is bands 0 and 1 in every step. `osc_fastest` at slow and cold gives 5.501 GHz in band 0 at hr = 11 (osc_high_slow_cold, at least 4.9, 8.2 CPU-seconds).

The same bench at the three corners shows every step's bands overlapping by at least 10% there too (`signoff sim signoff/altone.toml osc_steps --corner NAME` with the corner's own temperature and supply given by `--at`, so that the crossing's rows do not apply, ring at 8a8f391, schematic):

| Least band overlap (%) | typical | slow_hot | fast_cold | fast, hot, 0.665 V |
|---|---|---|---|---|
| step 00 | 60.2 | 50.1 | 45.5 | 35.5 |
| step 01 | 60.4 | 48.6 | 45.2 | 33.8 |
| step 10 | 57.5 | 37.1 | 45.1 | 19.8 |
| step 11 | 56.5 | 31.4 | 44.5 | 12.4 |
| CPU (s) | 516.8 | 527.5 | 534.7 | 487.5 |

Kvco at the lock point runs from -0.70 GHz/V (slow transistors with R and C at 0.8) to -3.38 GHz/V (slow and cold, where 4.8 GHz lies in band 0 at 0.232 V), and spreads 1.9 times over the corners. With the pump's 15 to 90 uA both ends stay within the gain calibration's reach of the design loop gain (30 uA at -2.0 GHz/V). The capped fine branch bends the tuning curve where it is strong, so the slope over the window departs from the slope at vmid by up to 70%. The gain calibration measures Kvco at vmid plus and minus 60 mV, which stays inside the straighter middle of the window.

### Other benches at the nominal step

The pump, pfdcp and loop decks load vctrl and vbh with a copy of the ring's header, which `benches/ring_header.tcl` builds from the netlist. The copy holds the fixed parts and every segment, with the passes, pull-offs and local inverters that hold the gate buses, and kit inverters set hr = 10. The model and loop decks instantiate the level with `hr0` and `hr1` from kit tie cells at the same code, and the pfdcp ring decks drive them through kit inverters.

- `pump` at typical (35.8 CPU-seconds, ring at 8a8f391) gave every figure as before: mismatch 0.44%, offset step 0.059 mV, step 120.01 mV, settling 50 ns, and the 16 code currents to 0.01 uA.
- `model` at typical (291.7 CPU-seconds, ring at 8a8f391) moved: lock vctrl 0.252 to 0.267 V, Kvco at lock -2.175 to -2.360 GHz/V, the counts at kv = 01 and 10 from 1951 and 2077 to 1966 and 2091, loop gain 0.910 to 0.985, least bandwidth 5.89 to 6.35 MHz, bist_error_pct 2.22 to 2.60%. The bench of the previous commit ran the same way for the comparison (278.9 CPU-seconds).
- `pfdcp` at typical (147.9 CPU-seconds, ring at 8a8f391) against the bench of the previous commit (185.6 CPU-seconds): lock vctrl 0.2441 against 0.2446 V, Kvco -2.287 against -2.289 GHz/V, worst static phase error -14.748 against -14.745 ps and worst spur -77.61 against -77.60 dBc (seed 4 for both).
- `loop` at typical (ring at 8a8f391) was started and had not finished when these notes were written. Its calibration part gave the same presets as the model bench (lock vctrl 0.2671 V, counts 1966 and 2091, loop gain 0.985), so the same shift reaches its settling and transistor runs.

The model's ring points run 0.7% faster because vbh sits 1.3 mV lower in its decks. These decks set rshunt=1e9, which draws 0.34 nA from every node, and vbh comes through the bias's 500 kohm filter. Each pass device adds nodes at the level of vbh, and in scratch operating points of the model's ring deck (ring at a773297, whose passes are the same) removing any one of them raised vbh by about 0.3 mV whatever its fin count. With rshunt=1e13 vbh agreed with the unsplit header within 0.03 mV (0.33876 against 0.33873 V). The osc decks do not show it, because `start` holds the filter's bypass on through their operating point. The shift is therefore a property of the decks and not of the ring, and it stays pending.

## Crossings

With the coarse step every crossing reaches 3.3 to 4.9 GHz. The lowest frequency over the steps is 3.176 GHz at fast and hot at 0.665 V (3.813 GHz at the nominal step) and 3.230 GHz with slow transistors and R and C at 0.8 (3.717 GHz), both in step 00. The top of step 11 reaches 5.5 GHz at slow and cold.

Two figures still need care:

- The margin of osc_low at these two crossings is 2 to 4%, and it relies on the band search reaching step 00. The ring current still follows 1/R^2 through the constant-gm reference.
- With slow transistors and R and C at 0.8 the nominal step's bands leave gaps (-10.8%), because the high header current leaves the fine branch a small share. The other steps at that crossing were run at their end bands only, so their band overlap there is not known. It is not a project row.

## Testbench

`benches/osc_sweep.tcl` holds the deck procedures, which `benches/osc.tcl` uses to write the sweep decks and a start deck. A sweep deck holds the `vco` level with its own supply, the bias block, kit inverters (schematic netlists) for the band bits, `hr0`, `hr1` and `start`, a vctrl source and 5 fF on `clk` for the first divider cell, the corrector input and their wire. There is one deck and one transient for each band, so that every band's operating point starts from the same guess. `model/altone/oscillator.py` then reads the points and gives the figures.

Within a band's transient, vctrl steps from 0.40 V to 0.15 V with a 20 ps edge. `start` is released at 50 ps. Each segment waits for the ring and vv to settle (0.95 ns after the release, 0.5 ns after the step) and then measures one period of `clk` between two like crossings of its mid-level. A segment lasts its settling time plus 1.5 periods. In band 15 of each step, which the bench runs first, the period is that of the slowest frequency the band reaches at any case (0.48 ns at the nominal step, 1.45 and 1.2 times that in steps 00 and 01). Band 15 at 0.40 V is the slowest point of its step, so the other bands of the step take their periods from the same table (0.27 ns for band 0 to 0.48 ns for band 15, interpolated) scaled to 1.25 times the period measured there, and never longer than the table. Each point line of a deck carries the time of its second crossing and the end of its segment, and the bench stops if a period ends after its segment, because it would then have been measured across the next step.

vmid (0.275 V) is needed only for the gain and the lock point. After the sweep, the model names the two bands whose window ends average nearest 4.8 GHz, and each of them runs vmid in a deck of its own with the settling of a first segment.

| Figure | Definition |
|---|---|
| low_ghz, high_ghz | lowest and highest frequency over every band at both window ends |
| overlap_pct | least shared interval of two adjacent bands, as a share of the larger of their spans f(0.15 V) - f(0.40 V) |
| band_4g8 | band nearest 4.8 GHz at vmid, of the two bands run there |
| kvco_mid_ghz_per_v | (f(0.40 V) - f(0.15 V)) / 0.25 V in that band |
| kvco_spread_pct | largest departure of the two half-window slopes from kvco_mid_ghz_per_v |
| vctrl_4g8_v | vctrl that gives 4.8 GHz in that band, interpolated between window points |

These figures are all taken at the nominal step (hr = 10), so the specification's rows osc_low, osc_high and band_overlap hold without the coarse step. The bench then runs bands 0 and 15 at both window ends in each of the other three steps, one deck each, and the model gives the figures over the steps from those points and the nominal sweep:

| Figure | Definition |
|---|---|
| low_steps_ghz, high_steps_ghz | lowest and highest frequency over every step, each step's range taken at its end bands |
| low_stepNN_ghz, high_stepNN_ghz | range of the step with code NN |
| steps_overlap_pct | least shared interval of the ranges of two adjacent steps, as a share of the widest end-band span of the two (project row coarse_step_overlap, at least 10%) |
| top_ghz | band 0 at hr = 11 and 0.15 V, the highest frequency of the oscillator |
| step_ratio_NN_MM | geometric mean of f(MM) / f(NN) over bands 0 and 15 at both window ends |

`benches/osc_steps.tcl` (bench `osc_steps`) sweeps all 16 bands at both window ends in every step and prints the same figures, and also overlap_stepNN_pct within each step and overlap_steps_pct, the least of them. It serves the fast-and-hot crossing, where the low steps are needed, and was run at the three corners to show the bands of every step overlap. The decks of a sweep run side by side on the cores that signoff gives the bench, and the decks whose operating point failed run again together from the next start. At the fast-and-hot crossing the other bands' segments come to 0.56, 0.61, 0.68 and 0.63 of the table in steps 00 to 11.

The start deck places ring, load banks and buffer on separate supplies at the 4.8 GHz point. It starts twice from the common-mode latch, once with `start` high for 50 ps and once with `start` never asserted, and prints the frequency (over the third to fifth rising edges), duty cycle and power of the first run and the swing over the last 0.5 ns of the second.

The control drivers use the kit's schematic netlists, because the extracted drivers stopped ngspice on the band bits (see the failure note on the bench time step). A sweep deck runs at a largest step of 2 ps and runs again at 1.5 ps if it stops on a tiny time step, which a few decks at fast_cold have needed. The start deck runs at 1.5 ps. The operating point starts from a `.nodeset` of the start state with a 1 Gohm shunt on every node and the KLU solver. A band whose operating point fails runs again from a guess with the high nodes at 0.3 V, then with the sparse solver, then from 0.4 V and last from 0.3 V with the sparse solver, and the bench stops if all five fail (see the failure note on the operating point at -40 C). The fourth start was added for band 15 at hr = 11 at slow and cold, which failed the other three, and the fifth for band 1 at hr = 10 there, which failed the other four. At 125 C direct Newton and both kinds of gmin stepping fail in most bands of steps 01, 10 and 11 and cost about 2000 iterations before source stepping finds the point in about 75. When band 15 of a step needed source stepping, the step's other bands therefore start with source stepping alone (`noopiter gminsteps=0`) and fall back to the five starts above. Source stepping alone is not used everywhere, because at fast_cold it fails in the transient's operating point of most bands where dynamic gmin stepping converges (failure note on the oscillator sweep CPU). `bias` is among the bench's cells, so vbh follows the corner.

We checked this bench against the previous one, which ran vmid in every band at 1.5 ps and settled 0.4 ns after each of its two steps. Both ran the ring as committed at typical, by hand and one at a time (schematic).

| Figure | previous bench | this bench |
|---|---|---|
| low_ghz | 3.2267 | 3.2264 |
| high_ghz | 6.4144 | 6.4119 |
| overlap_pct | 57.63 | 57.53 |
| kvco_mid_ghz_per_v | -2.3498 | -2.3434 |
| kvco_spread_pct | 27.5 | 28.2 |
| vctrl_4g8_v | 0.2372 | 0.2370 |
| started_ghz | 4.8214 | 4.8217 |
| ring_power_mw | 1.2622 | 1.2624 |
| CPU time (s) | 193.9 | 124.0 |

At 1.5 ps the new sweep also ran typical, slow_hot, fast_cold and slow and cold. Every frequency lay within 0.05% of the run at 2 ps, and overlap, Kvco and lock vctrl within 0.4%.

### Segment sizing and the operating point's start

The sized segments and the source-stepping start were checked against the bench before them (commit 943216b) in scratch `signoff sim` runs on one core each, with other work on the machine's remaining cores (ring as committed, schematic). The bench with both changes ran at 50ca504. Each cell gives the figure before and after. The CPU row of `osc` comes from a second pair of runs made side by side, one on each core, for each corner, which printed the same figures.

| Figure | typical | slow_hot | fast_cold | fast, hot, 0.665 V (`osc_steps`) |
|---|---|---|---|---|
| low_ghz (low_steps_ghz at the crossing) | 3.2857 / 3.2857 | 3.2653 / 3.2653 | 3.2401 / 3.2401 | 3.1899 / 3.1899 |
| high_ghz (high_steps_ghz at the crossing) | 6.5028 / 6.5037 | 5.5845 / 5.5839 | 7.2458 / 7.2458 | 7.7023 / 7.7031 |
| overlap_pct (overlap_steps_pct at the crossing) | 57.24 / 57.22 | 35.82 / 35.84 | 45.92 / 45.64 | 11.84 / 11.82 |
| kvco_mid_ghz_per_v | -2.3465 / -2.3471 | -1.2326 / -1.2322 | -2.4172 / -2.4173 | |
| steps_overlap_pct | 321.5 / 322.5 | 442.2 / 444.4 | 385.5 / 385.2 | 519.5 / 520.8 |
| started_ghz | 4.8021 / 4.8021 | 4.8037 / 4.8037 | 4.8241 / 4.8241 | |
| largest change of a point (%) | 0.034 | 0.057 | 0.169 | 0.187 |
| op_retries, step_retries | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 1, 3 / 1, 3 | 0, 0 / 0, 0 |
| simulated time (ns) | 63.9 / 59.4 | 63.7 / 59.3 | 63.9 / 59.6 | 176.5 / 146.8 |
| CPU (s) | 193.8 / 173.2 | 178.9 / 172.9 | 256.2 / 246.1 | 846.8 / 564.3 |

CPU seconds on this machine spread widely with the load on its other cores. The start deck, which is the same in both benches, took 9.3 and 14.9 s in two fast_cold runs, and two runs of the new bench at typical took 173.2 and 244.6 s for the same figures. The simulated time and the operating point's iterations do not depend on the load. The sweeps now simulate 7% less time at the corners and 17% less at the crossing, and at the crossing the operating points of hr = 01, 10 and 11 started with source stepping, which took about 75 iterations where the usual starts took up to 2200.

Every point moved by less than 0.06%, except the 0.15 V point of band 14 at hr = 11 at the crossing (+0.187%) and of band 10 at fast_cold (+0.169%). Both are read while vbh and the segment buses still move after the vctrl step, which now comes earlier. Scratch decks of those bands with 2 ns of settling before each count gave 4.5444 and 4.4324 GHz, against 4.5291 and 4.4209 GHz before and 4.5376 and 4.4284 GHz after, so both moved toward the settled frequency. The overlaps are differences of frequencies, so the shift of -0.04% in band 1 at 0.40 V moves the least overlap at fast_cold by 0.28 points. `osc_fastest` at slow and cold gave 5.9285 GHz as before (9.1 CPU-seconds, one core).

The driver `benches/osc_fastest.tcl` runs band 0 at hr = 11 alone at both window ends and prints only high_steps_ghz. Band 0 switches in no load and step 11 has the most header current, so no other band or step runs faster at the same vctrl. The slow-and-cold row is judged on this run (bench `osc_fastest`), because it asks for the highest frequency alone, while the fast-and-hot rows need every band of every step for the overlap (bench `osc_steps`). A full sign-off runs `osc` at the three corners, `osc_steps` at fast and hot and `osc_fastest` at slow and cold. In the runs of the table above these took 592.2 s (173.2, 172.9 and 246.1 s), 564.3 s and 9.1 s, 19.4 CPU-minutes in all, against 24.7 before (628.9 s and 846.8 s in the runs of the table, and 8.6 s for `osc_fastest` in the clean-clone run at 5a30d01). `osc` keeps within its 12 minutes in these runs, and the budget has no line for `osc_steps`.

An earlier check ran each of the 48 points of the first build's oscillator as its own transient from the start state, with three periods measured from the third rising edge. The one-transient sweep agreed with it within 0.14% at every point and took 2.85 times less CPU.
