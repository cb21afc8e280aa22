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

From `benches/osc.tcl` as committed, schematic. All seven cases ran the script by hand, with a header in the form of signoff's (the case's models, supply, temperature and R and C) and the four leaf cells as the netlist. Typical ran alone and the other cases two side by side. Through `signoff sim signoff/altone.toml osc_fastest --corner slow_hot --at temp=-40` the slow-and-cold row gave 4.985 GHz (band 0 alone, 8.8 CPU-seconds). Through `signoff sim signoff/altone.toml osc --corner fast_cold`, fast_cold and the fast-and-hot crossing gave the same figures as by hand (147.8 and 129.9 CPU-seconds, side by side). The gain is the slope at vmid of the band nearest 4.8 GHz, and the lock vctrl gives 4.8 GHz in that band. Power is at the 4.8 GHz point.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|
| osc_low (GHz), at most 3.3 | 3.226 | 3.244 | 3.197 | 2.395 | 3.813 | 3.716 | 2.470 |
| osc_high (GHz), at least 4.9 | 6.412 | 5.559 | 7.156 | 4.985 | 7.267 | 6.100 | 5.549 |
| band_overlap (%), at least 10 | 57.5 | 37.1 | 45.1 | 74.3 | 20.0 | -10.8 | 26.1 |
| band nearest 4.8 GHz | 6 | 3 | 7 | 0 | 9 | 7 | 2 |
| lock vctrl (V) | 0.237 | 0.302 | 0.278 | 0.232 | 0.295 | 0.156 | 0.279 |
| Kvco at vmid (GHz/V) | -2.34 | -1.25 | -2.37 | -3.38 | -1.38 | -0.70 | -1.75 |
| Kvco spread over the window (%) | 28 | 21 | 55 | 33 | 21 | 19 | 69 |
| ring current (mA) | 1.80 | 1.60 | 2.01 | 1.10 | 2.54 | 2.04 | 1.33 |
| ring power (mW) | 1.26 | 1.07 | 1.47 | 0.73 | 1.69 | 1.36 | 0.98 |
| frequency after start from the latch (GHz) | 4.822 | 4.803 | 4.807 | 4.849 | 4.806 | 4.799 | 4.808 |
| clk duty cycle (%) | 49.3 | 49.3 | 49.0 | 49.1 | 49.9 | 50.3 | 48.1 |
| operating points run again (`op_retries`) | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| decks run again at 1.5 ps (`step_retries`) | 0 | 0 | 2 | 0 | 0 | 0 | 0 |
| bench CPU time (s) | 124 | 146 | 132 | 158 | 128 | 127 | 107 |

The buffer draws 0.020 to 0.042 mW in every case, and the swing without start stays below 25 uV. At slow and cold band 10 failed its operating point from the first two starts and converged with the sparse solver.

Kvco at the lock point runs from -0.70 GHz/V (slow transistors with R and C at 0.8) to -3.38 GHz/V (slow and cold, where 4.8 GHz lies in band 0 at 0.232 V), and spreads 1.9 times over the corners against 3.5 times in the first build. With the pump's 15 to 90 uA both ends stay within the gain calibration's reach of the design loop gain (30 uA at -2.0 GHz/V). The capped fine branch bends the tuning curve where it is strong, so the slope over the window departs from the slope at vmid by up to 69%. The gain calibration measures Kvco at vmid plus and minus 60 mV, which stays inside the straighter middle of the window.

## Crossings

The first build missed osc_high at slow and cold (4.855 GHz) and both osc_low (3.709 GHz) and band_overlap (-1.9%) at fast and hot at 0.665 V. The capped fine branch mends osc_high at slow and cold (4.985 GHz) and band_overlap at fast and hot. Two cases still miss:

- osc_low at fast and hot at 0.665 V (3.81 GHz) and at slow transistors with R and C at 0.8 (3.72 GHz). The constant-gm reference follows 1/R^2, so the ring current is 1.41 and 1.13 times its typical value there. At 0.665 V the switched loads also add less capacitance, because the band bits sit lower against the ring nodes. The slowest band then stays above 3.3 GHz.
- band_overlap at slow transistors with R and C at 0.8 (-10.8%). The high header current leaves the fine branch a small share, and Kvco falls to -0.70 GHz/V.

Note also that band 0 reaches 7.27 GHz at 0.15 V at fast and hot at 0.665 V (7.00 GHz in the first build), above the 7 GHz to which the divider's first cell is shown. The divider bench has not been run at that crossing.

A bank wide enough for osc_low opens gaps where the fine branch is weakest, and its off-state capacitance takes band 0 below 4.9 GHz at slow and cold (see the failure notes on the band structure and on the header reference at the crossings). These cases need a ring current that does not follow the resistors. The slow-and-cold row and the two fast-and-hot rows are kept in the project's sign-off configuration.

## Testbench

`benches/osc_sweep.tcl` holds the deck procedures, which `benches/osc.tcl` uses to write the sweep decks and a start deck. A sweep deck holds the `vco` level with its own supply, the bias block, kit inverters (schematic netlists) for the band bits, `hr0`, `hr1` and `start`, a vctrl source and 5 fF on `clk` for the first divider cell, the corrector input and their wire. There is one deck and one transient for each band, so that every band's operating point starts from the same guess. `model/altone/oscillator.py` then reads the points and gives the figures.

Within a band's transient, vctrl steps from 0.40 V to 0.15 V with a 20 ps edge. `start` is released at 50 ps. Each segment waits for the ring and vv to settle (0.95 ns after the release, 0.5 ns after the step) and then measures one period of `clk` between two like crossings of its mid-level. A segment lasts its settling time plus 1.5 periods at the slowest frequency that the band reaches at any corner (0.27 ns for band 0 to 0.48 ns for band 15, interpolated), so a ring slower than that leaves the measure without an edge and the bench stops.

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

`benches/osc_steps.tcl` (bench `osc_steps`) sweeps all 16 bands at both window ends in every step and prints the same figures, and also overlap_stepNN_pct within each step and overlap_steps_pct, the least of them. It serves the fast-and-hot crossing, where the low steps are needed, and was run at the three corners to show the bands of every step overlap. The decks of a sweep run side by side on the cores that signoff gives the bench, and the decks whose operating point failed run again together from the next start. A segment in steps 00 and 01 lasts 1.45 and 1.2 times as long as in the nominal step, because those steps run slower.

The start deck places ring, load banks and buffer on separate supplies at the 4.8 GHz point. It starts twice from the common-mode latch, once with `start` high for 50 ps and once with `start` never asserted, and prints the frequency (over the third to fifth rising edges), duty cycle and power of the first run and the swing over the last 0.5 ns of the second.

The control drivers use the kit's schematic netlists, because the extracted drivers stopped ngspice on the band bits (see the failure note on the bench time step). A sweep deck runs at a largest step of 2 ps and runs again at 1.5 ps if it stops on a tiny time step, which bands 2 and 4 do at fast_cold. The start deck runs at 1.5 ps. The operating point starts from a `.nodeset` of the start state with a 1 Gohm shunt on every node and the KLU solver. A band whose operating point fails runs again from a guess with the high nodes at 0.3 V and then with the sparse solver, and the bench stops if all three fail (see the failure note on the operating point at -40 C). `bias` is among the bench's cells, so vbh follows the corner.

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

The driver `benches/osc_fastest.tcl` runs band 0 alone at both window ends and prints only high_ghz. Band 0 switches in no load, so no other band runs faster at the same vctrl. The slow-and-cold row is judged on this run (bench `osc_fastest`), because it asks for the highest frequency alone, while the fast-and-hot rows need every band for the overlap. The five runs of a full sign-off (`osc` at the three corners and at fast and hot, `osc_fastest` at slow and cold) took 539 s, 9.0 CPU-minutes against the plan's 10. Note that CI runs the benches side by side on every core, which adds about 20%.

An earlier check ran each of the 48 points of the first build's oscillator as its own transient from the start state, with three periods measured from the third rising edge. The one-transient sweep agreed with it within 0.14% at every point and took 2.85 times less CPU.
