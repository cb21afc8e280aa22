# Duty-cycle corrector

The corrector sits between the ring buffer and the serializer. A buffer with switched pull-up and pull-down legs sets the duty cycle of `out`, a two-pole RC filter turns that duty into a voltage, and a StrongARM comparator with an input swap tells the trim logic which side of 50 % the output lies. All three leaves are hand-written transistors and ideal passives on ASAP7.

| File | Subcircuit ports |
|---|---|
| blocks/dcc_buf.sp | dcc_buf in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 out vdd vss |
| blocks/dcc_sense.sp | dcc_sense clk sense ref vss vdd |
| blocks/strongarm.sp | strongarm inp inn clk swap outp outn vdd vss |
| blocks/dcc.sp (level) | dcc in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap out cmpp cmpn vdd vss |

In the level, `out` of the buffer feeds the `clk` input of the sense filter, and `sense` and `ref` go to `inp` and `inn` of the comparator.

## Buffer

The buffer has four inverting stages, so `out` is in phase with `in`:

- an input inverter of 4 fins, which is all the ring buffer sees;
- the trim stage, whose output node is deliberately slow;
- a restoring inverter of 8 fins NMOS and 10 fins PMOS;
- the output inverter of 12 fins NMOS and 16 fins PMOS, which drives eight DFFHQNx1 clock pins and 10 fF with 20 to 80 % edges of about 14 ps.

The output rise and fall times are matched on purpose. The sense filter measures the average of `out`, not its crossing times, so unequal edges would appear as a duty error that the trim cannot see. With the first 10-fin output stage (21 ps rise, 17 ps fall) the average read 0.7 % of duty below the crossing duty at typical, and with the present sizes it reads 0.16 % below.

The trim stage is an SLVT inverter (16 fins NMOS, 19 fins PMOS) with binary-weighted legs beside it. Each leg is a data device driven by the input stage in series with a switch device driven by one code bit, weighted 1, 2, 4 and 8 fins. The pull-up legs are switched by `code_up<3:0>` through small inverters inside the cell, and the pull-down legs by `code_dn<3:0>` directly. The trim node carries a MOS capacitor of 800 fins on each rail. That capacitance is what turns a change of a few percent in drive strength into a shift of about a picosecond in the crossing time. MOS gate capacitance was chosen over an ideal capacitor because an ideal one is scaled up at the slow corner and down at the fast corner, which widens the spread of the trim step.

A stronger pull-up makes the trim node rise earlier, and after two more inversions `out` rises earlier and its duty cycle grows. The legs sum to about half of the main devices, which keeps the steps within a factor of three of each other across a direction.

### Code mapping

The trim logic works on a signed code t from -15 to +15, mapped as follows.

| Signed code t | code_up<3:0> | code_dn<3:0> | Effect on `out` |
|---|---|---|---|
| +1 to +15 | t | 0000 | duty cycle rises with t |
| 0 (mid code) | 0000 | 0000 | untrimmed duty |
| -1 to -15 | 0000 | -t | duty cycle falls with t |

The code is never allowed to switch legs on in both directions at once. A successive approximation over t can run as a 5-bit two's complement search with -16 clamped to -15. The closed loop runs the corrector at the mid code, with both words at 0000.

## Sense filter

`clk` passes through 40 k and 100 fF, then 50 k and 20 fF, to give `sense`. Because the two sections load each other, the poles sit at about 5.0 ns and 0.8 ns. The first section alone leaves about 9 mV peak to peak at 4.8 GHz, and the second brings the ripple at the comparator well under 1 mV. This matters because the comparator clock is ref/8, which is synchronous with `out`, so it would otherwise sample the same ripple phase at every decision.

`ref` comes from two 80 k resistors across the supply, followed by the same 100 fF, 50 k and 20 fF. The two networks therefore have the same source resistance and the same poles. A supply step reaches `sense` and `ref` with the same time constants, and the comparator kickback lands on equal capacitors. The divider draws 4.4 uA.

The 40 k input resistor is over a hundred times the output resistance of the buffer, so the difference between the pull-up and pull-down resistance of the driver moves the sensed average by well under 0.1 % of duty. Every resistor and capacitor is scaled by `rscale` and `cscale`, which moves the poles but not the DC gain of either network.

## Comparator

The comparator is a StrongARM latch with an SLVT NMOS input pair of 4 fins each, sized for gain at an input common mode near 0.35 V and for offset. While `clk` is low, four PMOS devices precharge the latch outputs and the input pair drains, so no decision is carried into the next one. Each latch node drives a 1-fin inverter, and a NOR SR latch on the two inverter outputs holds the result through the precharge phase. `outp` and `outn` are the full-swing outputs of that latch. The inverters are needed because the input capacitance of the SR latch depends on its stored state and would bias the StrongARM toward its last decision.

With `swap` high, transmission gates exchange `inp` and `inn` at the input pair, and a second set of transmission gates exchanges the set and reset inputs of the SR latch. The polarity of the outputs is therefore the same in both states, and only the sign of the comparator offset changes:

| Condition | `outp` after the rising edge of `clk` |
|---|---|
| `inp` above `inn` plus the offset | high |
| `inp` below `inn` plus the offset | low |

In the corrector `outp` (`cmpp`) is high when the duty cycle of `out` is above 50 %, so the trim logic must lower t. The trim logic runs the search once with `swap` low and once with `swap` high and applies the mean code, which cancels the comparator offset. `swap` must only change while `clk` is low. The filter needs about 30 ns (six times its slow pole) to settle after a code change, so each step of the search should wait at least one full comparator period before it reads `cmpp`.

## Verification

`benches/dcc_check.tcl` is a plain Tcl driver of ngspice. It runs under signoff as a command bench with `cell = ["dcc_buf", "dcc_sense", "strongarm"]`, or by hand from the project root as `tclsh benches/dcc_check.tcl typical` (or `slow_hot`, `fast_cold`), in which case it reads the corner from the locked limits and works in `build/dcc_check/CORNER/`.

The testbench drives the corrector as the loop will. A 4.8 GHz pulse source with 15 ps edges and 47 % duty passes through an INVx1 and an INVx2 to `in`. Every code bit, `swap` and `cmpclk` come through kit inverters. Eight DFFHQNx1 cells with D held low have their clock pins on `out`, on a supply of their own, beside a 10 fF capacitor, so the corrector supply is measured alone.

The bench runs the 31 codes for 5 cycles after 0.55 ns, measures the duty of `out` with `altone.duty`, and then holds the two codes nearest 50.5 % and 49.5 % while the comparator fires once with `swap` low and once with `swap` high. In those runs the filter starts from the average that the measured duty predicts. The decision is correct when `cmpp` is above `cmpn` exactly when the measured duty is above 50 %.

## Results

All figures are from the schematic (transistors and ideal passives) in `benches/dcc_check.tcl`, one run of the whole bench at each corner. The input is the 47 % source through the kit inverter chain, and the code runs through kit inverters into the level `dcc`.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| Duty of `in` (%) | 47.48 | 47.99 | 47.25 |
| Duty of `out` at the mid code (%) | 48.83 | 45.57 | 50.10 |
| Duty at t = -15 and t = +15 (%) | 40.91, 56.72 | 35.07, 58.85 | 43.35, 55.64 |
| Trim range down, up (%) | 7.92, 7.89 | 10.50, 13.29 | 6.75, 5.53 |
| Mean step (%) | 0.53 | 0.79 | 0.41 |
| Largest step (%) | 0.90 | 1.37 | 0.74 |
| Monotonic over all 31 codes | yes | yes | yes |
| Corrector power at the mid code (mW) | 0.223 | 0.170 | 0.294 |
| Sense slope (mV per % of duty) | 6.94 | 6.55 | 7.30 |
| Duty at which `sense` equals `ref` (%) | 50.20 | 50.55 | 50.03 |
| Ripple on `sense`, peak to peak (mV) | 0.44 | 0.40 | 0.69 |
| Decisions right near 50 % (swap low and high) | 4 of 4 | 4 of 4 | 4 of 4 |
| Duty held in those decisions (%) | 50.43, 49.66 | 50.54, 49.41 | 50.67, 49.37 |
| Comparator alone at 300 uV, decisions right | 8 of 8 | 8 of 8 | 8 of 8 |
| Comparator settling after `clk` rises (ps) | 50 | 69 | 37 |
| CPU time of the bench (s) | 1335 | 1151 | 1215 |

The steps are largest next to the mid code and shrink toward the ends of each direction, because each added leg changes the drive by a smaller fraction. The power is that of the corrector supply alone, with the flip-flop loads on their own supply, and is well inside the 1.6 mW budget.

The duty at which `sense` equals `ref` is where the closed trim will settle before the swap average. It sits up to 0.6 % above 50 % because the sensed average and the crossing duty differ slightly when the rising and falling edges of `out` are not mirror images. It includes a filter that has not fully settled in the decision runs, where `sense` still moves by 0.6 to 1.0 mV between two windows 4 ns apart at the moment of the decision.

The device count is 34 for `dcc_buf`, 41 for `strongarm` and none for `dcc_sense`, which holds nine ideal resistors and capacitors.

## Open points

- The trim step is coarser than 0.5 % near the mid code at typical (0.90 %) and at slow_hot (1.37 %). The range has to cover 5 % at fast_cold, and the same legs then give about 2.4 times the range at slow_hot. A finer step at every corner would need a fifth bit in each direction or a trim element whose effect does not scale with gate delay.
- The sensed zero lies up to 0.6 % of duty above the crossing duty of 50 %, so it takes up part of the 2 % budget after trim. Matching the output edges more closely would reduce it.
- The trim search must wait for the sense filter, about 30 ns after each code change.
- Mismatch and the closed trim loop are left to the signoff bench with the logic.
