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
- give the operating point the start state, which also helps it converge: outp0 = 0, outn0 = 0.4 V, outp1 = 0.4 V, outn1 = 0, outp2 = 0, outn2 = 0.4 V, outp3 = 0.4 V, outn3 = 0 (in the level these nets are `xvco.outp0` and so on).

The phase of `clk` is then set by the release of `start`. At typical in band 4 the first rising edge of `clk` comes 150 ps after the release, and the frequency over edges 3 to 6 is within 0.1% of that over edges 15 to 18.

## Load bank

Each load is a pmos_slvt whose gate is the ring node and whose drain, source and bulk are the band bit. A high bit inverts the channel under the whole swing of the node and switches the load in. A low bit leaves only the overlap and fringe capacitance, about 0.55 of the switched step. The unit is 88 fins, and the bits weigh 88, 176, 352 and 704 fins. No node of the bank floats.

The band bits carry the channel charge of the loads. The eight ring nodes are spread evenly in phase, so this current cancels on each bit line at the fundamental. Each bank also places 125 fF on each bit, 1 pF on each bit line in all, which keeps the bits quiet while the ring starts from an uneven state.

## Buffer

The buffer input pair uses 8-fin nmos_slvt pull-downs and 4-fin pmos_rvt pull-ups. The pull-ups stay nearly off with vv on their gates, so the ratioed pair still reaches vss. A cross-coupled pair of 2-fin inverters restores both internal nodes to the rails, and a 6-fin inverter drives `clk`. A spare inverter loads the other internal node the same way, which keeps the duty cycle near 50%.

## Results

From `benches/osc.tcl` (`signoff sim signoff/altone.toml osc --corner NAME`), schematic. The gain is the slope at vmid of the band nearest 4.8 GHz. Power is at the 4.8 GHz point.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| low_ghz | 3.095 | 3.158 | 3.029 | at most 3.3 |
| high_ghz | 6.129 | 5.342 | 7.159 | at least 4.9 |
| overlap_pct | 54.7 | 19.8 | 60.3 | at least 10 |
| band at 4.8 GHz | 4 | 2 | 6 | |
| vctrl at 4.8 GHz (V) | 0.291 | 0.301 | 0.272 | |
| Kvco at vmid (GHz/V) | -2.24 | -0.97 | -3.38 | |
| Kvco spread over the window (%) | 4.4 | 3.3 | 9.6 | |
| ring power (mW) | 1.09 | 0.99 | 1.37 | |
| buffer power (mW) | 0.027 | 0.025 | 0.032 | |
| clk duty cycle (%) | 49.1 | 49.2 | 48.8 | |
| frequency after start from the latch (GHz) | 4.799 | 4.800 | 4.802 | |
| swing without start, from the latch (V) | 5e-6 | 1e-6 | 5e-6 | |
| bench CPU time (s) | 372 | 284 | 349 | |

The ring, buffer and load banks draw 1.60 mA at typical and 4.8 GHz.

The smallest overlap is between bands 0 and 1 at slow_hot. There the fine device is weakest (ss, 125 C and 0.665 V) and the band step is largest. It meets the specification's 10% but misses the 35% design target. A larger fine device would raise it, and would also raise Kvco at typical above -2.4 GHz/V.

Kvco changes by a factor of about 3.5 from slow_hot to fast_cold at 4.8 GHz, because the gain of the fine device follows process, temperature and the supply, against which vctrl is not referred. The loop gain must be set from the Kvco of the corner.

## Testbench

`benches/osc.tcl` writes two decks. The sweep deck holds the `vco` level with its own supply, the bias block, kit inverters (schematic netlists) for the band bits and `start`, an ideal vctrl source and 5 fF on `clk` for the first divider cell, the corrector input and their wire. One ngspice run covers all 16 bands at 0.15, 0.275 and 0.40 V with `alterparam`. Every point starts from the start state and releases `start` at 200 ps, and the frequency is taken over three periods from the third rising edge of `clk`. `model/altone/oscillator.py` then reads the points and gives the figures.

| Figure | Definition |
|---|---|
| low_ghz, high_ghz | lowest and highest frequency over every band and window point |
| overlap_pct | least shared interval of two adjacent bands, as a share of the larger of their spans f(0.15 V) - f(0.40 V) |
| kvco_mid_ghz_per_v | (f(0.40 V) - f(0.15 V)) / 0.25 V in the band nearest 4.8 GHz at vmid |
| kvco_spread_pct | largest departure of the two half-window slopes from kvco_mid_ghz_per_v |
| vctrl_4g8_v | vctrl that gives 4.8 GHz in that band, interpolated between window points |

The start deck places ring, load banks and buffer on separate supplies at the 4.8 GHz point. It starts twice from the common-mode latch, once with `start` high for 200 ps and once with `start` never asserted, and prints the frequency, duty cycle and power of the first run and the swing at the end of the second.

The largest step is 1.5 ps, and the control drivers use the kit's schematic netlists, because longer steps and the extracted drivers stopped ngspice on the band bits (see the failure note on the bench time step). `bias` is among the bench's cells, so vbh follows the corner.
