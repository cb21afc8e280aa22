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

The trim stage is an SLVT inverter (16 fins NMOS, 19 fins PMOS) with binary-weighted legs beside it. Each leg is an RVT data device driven by the input stage in series with an RVT switch device driven by one code bit, weighted 1, 2, 4 and 8 fins. RVT legs lose more of their drive than the SLVT main devices at slow and hot, which offsets part of the slower trim edge there. With SLVT legs the step next to the mid code was 1.43 % at slow_hot, and one seed of the `dcc` bench trimmed to 48.90 % (failure note "Corrector trim step at slow_hot"); with RVT legs it is 0.91 %. The pull-up legs are switched by `code_up<3:0>` through small inverters inside the cell, and the pull-down legs by `code_dn<3:0>` directly. The trim node carries a MOS capacitor of 800 fins on each rail. That capacitance is what turns a change of a few percent in drive strength into a shift of about a picosecond in the crossing time. MOS gate capacitance was chosen over an ideal capacitor because an ideal one is scaled up at the slow corner and down at the fast corner, which widens the spread of the trim step.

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

The `dcc` bench (`benches/dcc.tcl`, run by signoff at every corner with `cell = ["ring", "loadbank", "ringbuf", "bias", "dcc_buf", "dcc_sense", "strongarm"]`) signs off the corrector with the logic's own trim over eight fixed threshold-mismatch seeds. Each seed draws the thresholds of every device of the bias, the oscillator (ring, load banks, buffer) and the corrector, keyed by instance path. The bench runs as follows:

1. The band search at vmid and one secant step give the band and vctrl for 4.8 GHz without mismatch.
2. The oscillator drives the corrector at the mid code, once without mismatch and once for each seed. Every code bit, `swap` and `cmpclk` come through kit inverters, and `out` carries the serializer's eight DFFHQNx1 clock pins (as one cell eight times as wide, which loads `out` alike at an eighth of the CPU) and 10 fF. The duty of `out` in this run is the seed's untrimmed duty, and the last period of the ring buffer's output is recorded.
3. The comparator of each seed, behind copies of its input networks, is bisected to 0.3 mV for the value of `sense` less `ref` at which it turns high, with `swap` low and high.
4. The recorded period drives the corrector over a staircase of codes. Each seed's first staircase holds the two codes on either side of where each threshold crosses the nominal staircase moved to the seed's own mid-code level. The decisions at codes not measured follow from their measured neighbours, and a code that leaves a decision open runs in a further staircase. The sensed level is the mean of `out` over a whole period, which is what the filter settles to.
5. `rtl/dcc_trim.sv` runs in Icarus (`tb/dcc_trim_tb.sv`) against the comparator decisions at all 31 codes, with both searches and the mean as in the logic.
6. The oscillator drives the corrector once more at the applied code, with the sense filter started at the staircase's level there. The duty of `out` at vdd/2 in this run is the trimmed duty, and the swing of `sense` over its last period is the ripple.

The bench prints the untrimmed and trimmed duty of every seed and of the worst seed (the farthest from 50 %), the trim code, the ripple and the number of seeds whose search ends one-sided. The sense filter starts near the mean of `out` in every deck, because it loads `out` through 40 k and from a rail would move the duty by 0.4 %. The recorded clock is played back through an ideal source, which the corrector's input stage sees exactly as it saw the buffer, because no code moves that stage.

## Results

From the `dcc` bench on the schematic, one run at each corner at commit 2adbf1d (scratch runs, bench and blocks as committed), eight seeds.

| Figure | typical | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| band, vctrl (V), frequency (GHz) | 6, 0.2911, 4.804 | 3, 0.2956, 4.804 | 7, 0.3181, 4.801 | |
| ring buffer output duty, no mismatch (%) | 49.62 | 50.33 | 48.93 | |
| duty at the mid code, no mismatch (%) | 51.76 | 49.50 | 52.16 | |
| duty at t = -15 and t = +15, no mismatch (%) | 45.40, 57.29 | 41.08, 58.98 | 46.73, 56.19 | |
| corrector power at the mid code (mW) | 0.223 | 0.171 | 0.294 | |
| comparator thresholds over the seeds, direct and swapped (mV) | -10.5 to 9.2 | -10.5 to 11.7 | -10.5 to 9.2 | |
| mean of the two thresholds over the seeds (mV) | -2.3 to 0.6 | -2.0 to 0.6 | -2.3 to 0.5 | |
| untrimmed duty over the seeds (%) | 50.69 to 53.30 | 47.92 to 51.58 | 51.22 to 53.48 | reported |
| search end codes over the seeds | -9 to -1 | -4 to 3 | -11 to -2 | within -15 to 15 |
| applied code over the seeds | -6 to -1 | -2 to 2 | -8 to -3 | |
| trimmed duty over the seeds (%) | 49.42 to 50.28 | 49.58 to 50.16 | 49.56 to 50.05 | 48 to 52 |
| seeds with a one-sided search | 0 | 0 | 0 | 0 (own row) |
| ripple on `sense`, largest (mV peak to peak) | 0.80 | 0.68 | 0.87 | |
| CPU of the bench (s) | 279.6 | 190.5 | 275.9 | |

The worst trimmed seed lies 0.58 % from 50 %, within half the limit. The thresholds of one seed differ by up to 20 mV between the two states of `swap` (about 3 % of duty at 6.9 mV a percent), and the mean of the two searches takes that out. The mid code's duty sits 1.8 to 2.2 % above 50 % at typical and fast_cold, so most parts trim downward there. The CPU was measured with seven other simulations on the machine.

The device count is 34 for `dcc_buf`, 41 for `strongarm` and none for `dcc_sense`, which holds nine ideal resistors and capacitors.

## Open points

- The steps are largest next to the mid code and shrink toward the ends of each direction, because each added leg changes the drive by a smaller fraction. A finer step at every corner would need a fifth bit in each direction.
- The bench's decisions come from the DC level that the filter settles to, with the comparator's threshold measured at DC. The whole closed trim with the RTL in `d_cosim`, which also holds the filter's settling, the ripple at the sampling instant and the comparator's kickback, is a make target run outside CI.
- The trim search must wait for the sense filter, about 30 ns after each code change.
