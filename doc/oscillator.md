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
| fixed | 330 | 224 | 42 | 0.55 | always |
| segment 0 | 90 | 80 | 30 | 0.15 | hr0 high |
| segment 1 | 270 | 96 | 18 | 0.45 | hr1 high |

The four codes give 0.55, 0.70, 1.00 and 1.15 of the nominal main current for hr = 00, 01, 10 and 11. Code 10 is nominal and has the 600, 320 and 60 fins of the earlier unsplit header, about 1.3 mA in the main part at typical. The steps are numbered 0 to 3 by their code in the benches. Each fine segment sits under its own limiter segment, so it carries current only when its segment is on.

Each group of segments shares one gate bus and is switched at its gates, as the pump's segments are. A transmission gate passes vbh to the bus when its bit is high, and a single-fin PMOS pulls the bus to vdd when it is low. Neither path carries DC current. Local inverters make the complement of each bit for its gate. The pass carries the segments' gate leakage, and a one-fin pass dropped enough of vbh on the bus to lower the frequency by 0.1% at typical (band 5, scratch deck), so the passes have 6 and 15 fins, about one fin for every 50 fins on the bus.

The limiter and the fine device are split with the main header, so a step moves all three together. Segment 0 carries more than its share of the fine branch (half the nominal fine device against 0.15 of the main header). At the fast-and-hot crossing at 0.665 V the fine device has little headroom, and more main current raises vv and narrows the band spans, so step 11 needs the larger fine share to keep its bands overlapping. Segment 0 is on only in steps 01 and 11, so the nominal step does not move. The builds tried on the way are in the failure note on the top step's band overlap.

Step 00 sets the bottom of the range, band 15 at the upper edge of the window. There the fine device still carries current, most at fast and hot at 0.735 V, where it has 70 mV more gate drive than at 0.665 V, and with R and C at 0.8 the constant-gm reference raises the main header current. The fixed part is therefore 0.55 of the nominal main current and keeps the whole fixed limiter and fine device, so step 00 has the largest fine share and its bands overlap the most. A fixed part of 0.70 left the bottom at 3.33 and 3.39 GHz at those two crossings (failure note on the bottom of the range at high supply and low passives).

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

From `signoff sim signoff/altone.toml osc --corner NAME`, with `--at` for the other cases: `--at temp=-40` on slow_hot for slow and cold, `--at temp=125 --at vdd=0.665` and `--at temp=125` on fast_cold for fast and hot at either supply, `--at rscale=0.8 --at cscale=0.8` on slow_hot and `--at rscale=1.2 --at cscale=1.2` on fast_cold. Ring and benches are at commit 9cedd50, schematic, and every run had one core, with up to eight runs side by side. The figures of the first table are at the nominal step (hr = 10). The gain is the slope at vmid of the band nearest 4.8 GHz, and the lock vctrl gives 4.8 GHz in that band. Power is at the 4.8 GHz point.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | fast, hot, 0.735 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|---|
| osc_low (GHz), at most 3.3 | 3.286 | 3.265 | 3.240 | 2.636 | 3.827 | 3.997 | 3.846 | 2.354 |
| osc_high (GHz), at least 4.9 | 6.504 | 5.584 | 7.246 | 5.401 | 7.286 | 7.712 | 6.246 | 5.284 |
| band_overlap (%), at least 10 | 57.2 | 35.8 | 45.6 | 73.3 | 18.9 | 9.6 | -34.1 | 20.3 |
| band nearest 4.8 GHz | 6 | 3 | 7 | 1 | 9 | 11 | 7 | 1 |
| lock vctrl (V) | 0.278 | 0.320 | 0.295 | 0.285 | 0.304 | 0.209 | 0.372 | 0.303 |
| Kvco at vmid (GHz/V) | -2.35 | -1.23 | -2.42 | -3.42 | -1.36 | -1.26 | -0.59 | -1.64 |
| Kvco spread over the window (%) | 27 | 21 | 54 | 25 | 20 | 24 | 18 | 69 |
| ring current (mA) | 1.79 | 1.60 | 2.02 | 1.16 | 2.54 | 3.00 | 2.04 | 1.22 |
| ring power (mW) | 1.25 | 1.07 | 1.48 | 0.77 | 1.69 | 2.21 | 1.36 | 0.90 |
| frequency after start from the latch (GHz) | 4.802 | 4.804 | 4.824 | 4.798 | 4.808 | 4.807 | 4.801 | 4.849 |
| clk duty cycle (%) | 49.3 | 49.3 | 49.0 | 49.2 | 49.9 | 49.7 | 50.3 | 47.9 |
| operating points run again (`op_retries`) | 0 | 0 | 0 | 10 | 0 | 0 | 0 | 1 |
| decks run again at 1.5 ps (`step_retries`) | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| bench CPU time (s) | 89.8 | 85.8 | 92.8 | 123.4 | 82.2 | 77.8 | 79.7 | 103.2 |

The buffer draws 0.020 to 0.043 mW in every case, and the swing without start stays below 30 uV.

At fast and hot at 0.735 V and with slow transistors and R and C at 0.8 the nominal step misses band_overlap, with gaps between bands 0 to 7 in the second case, because the spans of the fast bands are narrower there than the steps between them. The mission range is reached there through the other steps (next section).

### Coarse steps

Each step's range is taken from bands 0 and 15 at both window ends (nominal step from its full sweep). The ratios are geometric means over those four points.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | fast, hot, 0.735 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|---|
| step 00 range (GHz) | 2.32 to 4.98 | 2.42 to 4.45 | 2.25 to 5.43 | 1.77 to 3.98 | 2.84 to 5.89 | 2.99 to 6.21 | 3.08 to 5.30 | 1.61 to 3.83 |
| step 01 range (GHz) | 2.76 to 5.77 | 2.81 to 5.06 | 2.72 to 6.36 | 2.13 to 4.71 | 3.29 to 6.65 | 3.48 to 7.02 | 3.45 to 5.82 | 1.97 to 4.55 |
| step 10 range (GHz) | 3.29 to 6.50 | 3.27 to 5.58 | 3.24 to 7.25 | 2.64 to 5.40 | 3.83 to 7.29 | 4.00 to 7.71 | 3.85 to 6.25 | 2.35 to 5.28 |
| step 11 range (GHz) | 3.62 to 7.04 | 3.51 to 5.92 | 3.61 to 7.92 | 2.92 to 5.93 | 4.12 to 7.70 | 4.33 to 8.19 | 4.02 to 6.48 | 2.65 to 5.84 |
| lowest over the steps (GHz) | 2.317 | 2.420 | 2.251 | 1.767 | 2.836 | 2.987 | 3.085 | 1.615 |
| top, band 0 at hr = 11 and 0.15 V (GHz) | 7.041 | 5.920 | 7.915 | 5.925 | 7.703 | 8.187 | 6.482 | 5.842 |
| ratio 01/00 | 1.176 | 1.149 | 1.189 | 1.194 | 1.145 | 1.147 | 1.107 | 1.206 |
| ratio 10/01 | 1.158 | 1.132 | 1.166 | 1.192 | 1.128 | 1.124 | 1.094 | 1.176 |
| ratio 11/10 | 1.093 | 1.068 | 1.103 | 1.104 | 1.067 | 1.072 | 1.042 | 1.115 |
| steps_overlap_pct (%), at least 10 | 269 | 335 | 326 | 186 | 408 | 470 | 588 | 443 |

The steps are not evenly spaced. Steps 00 and 01 carry 0.55 and 0.70 of the nominal main current, so the ratios 01/00 and 10/01 are the largest. Every pair of adjacent steps shares several band spans, so the coarse step can never leave a gap. The highest frequency of any band and step is band 0 at hr = 11 and 0.15 V, 8.187 GHz at fast and hot at 0.735 V and 7.915 GHz at fast_cold, both below the 9 GHz that the divider's speed row checks.

`osc_steps` sweeps every band of every step. It ran at the three corners with the corner's own temperature and supply given by `--at` (so that the crossing rows do not apply) and at three crossings, with the ring at 9cedd50:

| Least band overlap (%) | typical | slow_hot | fast_cold | fast, hot, 0.665 V | fast, hot, 0.735 V | slow, R and C 0.8 |
|---|---|---|---|---|---|---|
| step 00 | 67.2 | 60.5 | 54.5 | 49.9 | 41.6 | 34.4 |
| step 01 | 66.2 | 59.0 | 52.4 | 47.0 | 36.3 | 27.0 |
| step 10 | 57.2 | 35.8 | 45.6 | 18.9 | 9.6 | -34.1 |
| step 11 | 56.1 | 30.1 | 45.0 | 12.0 | -0.6 | -41.6 |
| CPU (s) | 239.4 | 205.6 | 260.7 | 214.9 | 209.2 | 207.3 |

The worst pair is bands 0 and 1 in every step and case. At fast and hot at 0.665 V the crossing's rows are judged over all four steps: osc_low_fast_hot gives 2.836 GHz (at most 3.3) and band_overlap_fast_hot 12.0% (at least 10). `osc_slowest` gives the bottom of the range at the two cases whose upper edge runs fastest, band 15 at hr = 00 and 0.40 V alone: 2.987 GHz at fast and hot at 0.735 V (osc_low_fast_hot_high_supply) and 3.085 GHz with slow transistors and R and C at 0.8 (osc_low_slow_low_passives), both at most 3.3 and equal to the full sweep's lowest point. `osc_fastest` at slow and cold gives 5.927 GHz in band 0 at hr = 11 (osc_high_slow_cold, at least 4.9). These three took 2.5, 2.5 and 3.2 CPU-seconds.

In steps 10 and 11 at fast and hot at 0.735 V, bands 0 and 1 overlap by 9.6 and -0.6%. These runs read vbh and the segment buses 0.95 ns after the release of `start`, while they still settle. With 3 ns and 2 ns of settling in place of 0.95 and 0.5 ns (scratch run, 770.8 CPU-seconds) the same pairs gave 10.9 and 0.3%, and the ring at 83f962f gave 10.8 and 0.3%.

Kvco at vmid in the band nearest 4.8 GHz runs from -0.59 GHz/V (slow transistors with R and C at 0.8) to -3.42 GHz/V (slow and cold, band 1), and spreads 2.0 times over the corners. The calibrated loop gain is Icp R1 Kvco / N, and Icp R1 holds over R, so at -0.59 GHz/V and 0.665 V the pump's largest code gives about 0.85 of the design loop gain (30 uA at -2.0 GHz/V), inside the calibration's 0.75 to 1.33, and at -3.42 GHz/V 17.5 uA reaches it. The capped fine branch bends the tuning curve where it is strong, so the slope over the window departs from the slope at vmid by up to 69%. The gain calibration measures Kvco at vmid plus and minus 60 mV, which stays inside the straighter middle of the window.

### Other benches at the nominal step

The pump, pfdcp and loop decks load vctrl and vbh with a copy of the ring's header, which `benches/ring_header.tcl` builds from the netlist. The copy holds the fixed parts and every segment, with the passes, pull-offs and local inverters that hold the gate buses, and kit inverters set hr = 10. The model and loop decks instantiate the level with `hr0` and `hr1` from kit tie cells at the same code, and the pfdcp ring decks drive them through kit inverters.

The nominal step keeps its fins, split differently between the fixed part and segment 1. With the ring at e38c8c3 (scratch `signoff sim` runs, one core each) `pump` gave every row of the CI run at 69a6097 to its printed digits at the three corners, `pfdcp` at typical gave -10.809 ps and -84.57 dBc for its worst seeds (-10.81 and -84.57 in that run), and `model` at typical gave 6.3649 MHz of bandwidth, 65.53 degrees of margin and a loop gain of 0.8638 (6.364, 65.53 and 0.864). At typical every point of the nominal step's sweep lies within 0.011% of the ring at 83f962f (scratch run of the same bench), and the least band overlap moves from 57.22 to 57.16%, because it is a difference of such points.

The model's ring points run 0.7% faster because vbh sits 1.3 mV lower in its decks. These decks set rshunt=1e9, which draws 0.34 nA from every node, and vbh comes through the bias's 500 kohm filter. Each pass device adds nodes at the level of vbh, and in scratch operating points of the model's ring deck (ring at a773297, whose passes had 6 and 12 fins) removing any one of them raised vbh by about 0.3 mV whatever its fin count. With rshunt=1e13 vbh agreed with the unsplit header within 0.03 mV (0.33876 against 0.33873 V). The osc decks do not show it, because `start` holds the filter's bypass on through their operating point. The shift is therefore a property of the decks and not of the ring, and it stays pending.

## Crossings

With the coarse step every case of the tables above reaches 3.3 to 4.9 GHz. The bottom of the range lies in step 00 at the upper edge of the window, 3.085 GHz at most (slow transistors with R and C at 0.8), and the top of step 11 reaches 5.93 GHz at slow and cold. The band search reaches step 00 only after its searches at hr = 10 and 01 have each ended on band 15 with the count more than 5 away, so the low mission settings at these two crossings take two coarse steps.

Two figures still need care:

- With slow transistors and R and C at 0.8 the bands of steps 10 and 11 leave gaps (-34.1% and -41.6%), and at fast and hot at 0.735 V bands 0 and 1 of those steps miss 10% of overlap. Steps 00 and 01, with their larger fine share, keep at least 27% at every case run. At slow and cold and with fast transistors and R and C at 1.2 the steps other than the nominal one ran at their end bands only, so their band overlap there is not known.
- The ring current still follows 1/R^2 through the constant-gm reference, which sets most of the spread between the cases.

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
