# Oscillator

The oscillator is a four-stage pseudo-differential inverter ring under a split PMOS header, with a four-bit switched load on each of its eight nodes and a buffer that restores the clock to full swing on vdd. All files are hand-written ASAP7 transistors.

| File | Subcircuit ports |
|---|---|
| blocks/ring.sp | ring vctrl vbh start outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd vss |
| blocks/loadbank.sp | loadbank node b0 b1 b2 b3 vss |
| blocks/ringbuf.sp | ringbuf inp inn out vdd vss |
| blocks/vco.sp (level) | vco vctrl vbh start b0 b1 b2 b3 clk vdd vss |

The level holds one ring, eight load banks and the buffer, which taps stage 2. It has 101 transistors (ring 57, each load bank 4, buffer 12), the vv capacitor, the bit decoupling capacitors and the wire loads.

## Ring

Each stage is two inverters, one for each side, with a pair of cross-coupled keepers between the two outputs. Stages 1 to 3 take outp to outp and outn to outn. The return is crossed (outp3 drives outn0 and outn3 drives outp0), so the differential loop inverts and the ring runs at eight stage delays.

- The inverters are super-low-threshold stacks of two 160-fin devices, which gives a 40 nm gate against flicker noise.
- The keepers are single 20-fin devices, a quarter of the stacked inverter.
- The ring runs from a virtual supply vv of about 0.44 V at typical, so it is starved lightly and the header stays in saturation at 0.665 V.
- A 1 pF capacitor holds vv over a cycle.

## Header

The main header is a stack of two 600-fin pmos_lvt devices on vbh. It mirrors the reference in the bias block, an 8-fin pmos_lvt diode at 40 uA, and carries about 1.3 mA at typical. The stack keeps the mirrored current within 4% over the corners. A single device gave 13% more at fast_cold than at slow_hot, because vv sits only about 0.23 V below vdd at slow_hot.

The fine branch is a 60-fin pmos_slvt on vctrl under a stack of two 320-fin pmos_lvt devices on vbh. The stack is a copy of the main header at about half its size, so it caps the fine branch at about half the main current and the cap follows the reference.

- Where the fine device is strong (fast transistors, cold, high supply) the cap holds the top of the range at 0.15 V, which keeps the highest frequency at fast_cold near the 7.2 GHz that the divider's first cell must reach.
- Where it is weak (slow transistors, hot, 0.665 V) it works below the cap, and its size keeps the band spans wide enough to overlap.

The first build had a bare 20-fin fine device on vdd. At the fast-and-hot crossing at 0.665 V its gain fell to -1.06 GHz/V and adjacent bands left a gap, and at slow and cold the top of the range stayed below 4.9 GHz.

## Start

While `start` is high, `nstart_dn` pulls outp0 to vss and `nstart_up` connects outn0 to vv. Both are 96-fin NMOS with `start` on their gates, so they override the stage 0 inverters and the ring holds a static state that is not the common-mode latch. The ring oscillates as soon as `start` falls. Without the start pulse the latch is stable (see the failure note on the latch). Two NMOS devices that are always off give the other side of stage 0 the same load.

For a clean start at a known phase in a loop deck:

- hold `start` high through the operating point and release it with a 20 ps edge;
- give the operating point a `.nodeset` of the start state, outp0 = 0, outn0 = 0.35 V, outp1 = 0.35 V, outn1 = 0, outp2 = 0, outn2 = 0.35 V, outp3 = 0.35 V, outn3 = 0 (in the level these nets are `xvco.outp0` and so on), with `rshunt=1e9` and KLU. An `.ic` of the same state stopped the operating point at -40 C (see the failure note on the operating point at -40 C).

The phase of `clk` is then set by the release of `start`. At typical in band 4 the first rising edge of `clk` comes 150 ps after the release, and the frequency over edges 3 to 6 is within 0.1% of that over edges 15 to 18.

## Load bank

Each load is a pmos_slvt whose gate is the ring node and whose drain, source and bulk are the band bit. A high bit inverts the channel under the whole swing of the node and switches the load in. A low bit leaves only the overlap and fringe capacitance, about 0.55 of the switched step. The unit is 88 fins, and the bits weigh 88, 176, 352 and 704 fins. No node of the bank floats.

The band bits carry the channel charge of the loads. The eight ring nodes are spread evenly in phase, so this current cancels on each bit line at the fundamental. Each bank also places 125 fF on each bit, 1 pF on each bit line in all, which keeps the bits quiet while the ring starts from an uneven state.

## Buffer

The buffer input pair uses 8-fin nmos_slvt pull-downs and 4-fin pmos_rvt pull-ups. The pull-ups stay nearly off with vv on their gates, so the ratioed pair still reaches vss. A cross-coupled pair of 2-fin inverters restores both internal nodes to the rails, and a 6-fin inverter drives `clk`. A spare inverter loads the other internal node the same way, which keeps the duty cycle near 50%.

## Results

From `benches/osc.tcl` as committed, schematic. Typical ran through `signoff sim signoff/altone.toml osc --corner typical`, and slow and cold through `--corner slow_hot --at temp=-40`. The other five cases ran the same script by hand, with signoff's corner header and the case's process, supply, temperature and R and C. The gain is the slope at vmid of the band nearest 4.8 GHz, and the lock vctrl gives 4.8 GHz in that band. Power is at the 4.8 GHz point.

| Figure | typical | slow_hot | fast_cold | slow, cold | fast, hot, 0.665 V | slow, R and C 0.8 | fast, R and C 1.2 |
|---|---|---|---|---|---|---|---|
| osc_low (GHz), at most 3.3 | 3.227 | 3.244 | 3.197 | 2.395 | 3.814 | 3.717 | 2.470 |
| osc_high (GHz), at least 4.9 | 6.414 | 5.561 | 7.159 | 4.993 | 7.272 | 6.102 | 5.550 |
| band_overlap (%), at least 10 | 57.6 | 37.0 | 45.1 | 73.8 | 19.5 | -10.6 | 26.1 |
| band nearest 4.8 GHz | 6 | 3 | 7 | 0 | 9 | 7 | 2 |
| lock vctrl (V) | 0.237 | 0.303 | 0.279 | 0.229 | 0.297 | 0.159 | 0.279 |
| Kvco at vmid (GHz/V) | -2.35 | -1.25 | -2.37 | -3.40 | -1.39 | -0.71 | -1.75 |
| Kvco spread over the window (%) | 28 | 21 | 56 | 28 | 21 | 19 | 69 |
| ring current (mA) | 1.80 | 1.60 | 2.00 | 1.10 | 2.53 | 2.04 | 1.33 |
| ring power (mW) | 1.26 | 1.07 | 1.47 | 0.73 | 1.68 | 1.36 | 0.98 |
| frequency after start from the latch (GHz) | 4.821 | 4.802 | 4.805 | 4.856 | 4.803 | 4.798 | 4.808 |
| clk duty cycle (%) | 49.3 | 49.3 | 49.0 | 49.1 | 49.9 | 50.3 | 48.1 |
| bands run from the second guess | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| bench CPU time (s) | 175 | 146 | 136 | 179 | 138 | 152 | 146 |

The buffer draws 0.020 to 0.042 mW in every case, and the swing without start stays below 20 uV.

Kvco at the lock point runs from -0.71 GHz/V (slow transistors with R and C at 0.8) to -3.40 GHz/V (slow and cold, where 4.8 GHz lies in band 0 at 0.229 V), and spreads 1.9 times over the corners against 3.5 times in the first build. With the pump's 15 to 90 uA both ends stay within the gain calibration's reach of the design loop gain (30 uA at -2.0 GHz/V). The capped fine branch bends the tuning curve where it is strong, so the slope over the window departs from the slope at vmid by up to 69%. The gain calibration measures Kvco at vmid plus and minus 60 mV, which stays inside the straighter middle of the window.

## Crossings

The first build missed osc_high at slow and cold (4.855 GHz) and both osc_low (3.709 GHz) and band_overlap (-1.9%) at fast and hot at 0.665 V. The capped fine branch mends osc_high at slow and cold and band_overlap at fast and hot. Two cases still miss:

- osc_low at fast and hot at 0.665 V (3.81 GHz) and at slow transistors with R and C at 0.8 (3.72 GHz). The constant-gm reference follows 1/R^2, so the ring current is 1.41 and 1.13 times its typical value there. At 0.665 V the switched loads also add less capacitance, because the band bits sit lower against the ring nodes. The slowest band then stays above 3.3 GHz.
- band_overlap at slow transistors with R and C at 0.8 (-10.6%). The high header current leaves the fine branch a small share, and Kvco falls to -0.71 GHz/V.

Note also that band 0 reaches 7.27 GHz at 0.15 V at fast and hot at 0.665 V (7.00 GHz in the first build), above the 7 GHz to which the divider's first cell is shown. The divider bench has not been run at that crossing.

A bank wide enough for osc_low would open larger gaps where the fine branch is weakest. These cases need a header reference that does not follow the resistors (see the failure note on the header reference at the crossings). The slow-and-cold row and the two fast-and-hot rows are kept in the project's sign-off configuration.

## Testbench

`benches/osc.tcl` writes sweep decks and a start deck. A sweep deck holds the `vco` level with its own supply, the bias block, kit inverters (schematic netlists) for the band bits and `start`, a vctrl source and 5 fF on `clk` for the first divider cell, the corrector input and their wire. There is one deck and one transient for each band, so that every band's operating point starts from the same guess. `model/altone/oscillator.py` then reads the points and gives the figures.

Within a band's transient, vctrl steps from 0.40 V to 0.275 V and then to 0.15 V with 20 ps edges. `start` is released at 50 ps. Each segment waits for the ring and vv to settle (0.95 ns after the release, 0.4 ns after a step) and then measures one period of `clk` between two like crossings of its mid-level. A segment lasts its settling time plus 1.5 periods at the slowest frequency that the band reaches at any corner (0.27 ns for band 0 to 0.48 ns for band 15, interpolated), so a ring slower than that leaves the measure without an edge and the bench stops.

| Figure | Definition |
|---|---|
| low_ghz, high_ghz | lowest and highest frequency over every band and window point |
| overlap_pct | least shared interval of two adjacent bands, as a share of the larger of their spans f(0.15 V) - f(0.40 V) |
| kvco_mid_ghz_per_v | (f(0.40 V) - f(0.15 V)) / 0.25 V in the band nearest 4.8 GHz at vmid |
| kvco_spread_pct | largest departure of the two half-window slopes from kvco_mid_ghz_per_v |
| vctrl_4g8_v | vctrl that gives 4.8 GHz in that band, interpolated between window points |

The start deck places ring, load banks and buffer on separate supplies at the 4.8 GHz point. It starts twice from the common-mode latch, once with `start` high for 50 ps and once with `start` never asserted, and prints the frequency (over the third to fifth rising edges), duty cycle and power of the first run and the swing over the last 0.5 ns of the second.

The largest step is 1.5 ps, and the control drivers use the kit's schematic netlists, because longer steps and the extracted drivers stopped ngspice on the band bits (see the failure note on the bench time step). At fast_cold a 2 ps step still stopped band 0 on b0 after the first vctrl step. The operating point starts from a `.nodeset` of the start state with a 1 Gohm shunt on every node and the KLU solver, and a band whose operating point fails is run once more from a second guess and counted in `op_retries` (see the failure note on the operating point at -40 C). `bias` is among the bench's cells, so vbh follows the corner. Holding vbh at the bias block's operating point from a source would save a fifth of the CPU, but that operating point failed at typical.

We checked the sweep against the previous bench, which ran each of the 48 points as its own transient from the start state and measured three periods from the third rising edge. Both ran the first build's oscillator at typical (schematic, previous bench through `signoff sim`, this bench by hand with the same corner header).

| Figure | previous bench | this bench |
|---|---|---|
| low_ghz | 3.0954 | 3.0913 |
| high_ghz | 6.1287 | 6.1294 |
| overlap_pct | 54.66 | 54.57 |
| kvco_mid_ghz_per_v | -2.2422 | -2.2438 |
| vctrl_4g8_v | 0.2914 | 0.2909 |
| started_ghz | 4.7987 | 4.7993 |
| ring_power_mw | 1.0924 | 1.0926 |
| CPU time (s) | 392.8 | 137.8 |

Over the 48 points the frequencies differ by at most 0.14% (bands 12 to 14 at 0.40 V, where the start has settled least) and by -0.05% on average. Both CPU times were taken on a loaded machine, so the ratio of 2.85 is the useful figure. With the capped fine branch and one deck a band, the five runs of a full sign-off (three corners and the two crossing cases in the results) took 774 s, 12.9 CPU-minutes against the plan's 10.
