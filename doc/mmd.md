# Multi-modulus divider

The divider is a chain of four TSPC 2/3 cells in the usual modulus-chain arrangement, with a range extension that bypasses the last cell. With p4 high the chain divides by N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). With p4 low the fourth cell is parked and the first three cells divide by N = 8 + 4 p2 + 2 p1 + p0 (8 to 15), so the word p<4:0> is simply the binary N over 8 to 31. Mission mode uses 11 to 16 and the bandwidth self-test swings N over 15 to 18.

The leaf cells are hand-written ASAP7 RVT transistors, and `mmd.sp` is the level that connects them.

| File | Subcircuit ports |
|---|---|
| blocks/div23.sp | div23 in mod_in p mod_out out vdd vss |
| blocks/mmd_ext.sp | mmd_ext p4 out2 out3 mod3 mod2 clk3 mod_in2 fb vdd vss |
| blocks/mmd.sp (level) | mmd clk p0 p1 p2 p3 p4 fb clk4 vdd vss |

## 2/3 cell

Each cell holds two TSPC flip-flops clocked on the rising edge of `in`:

- the count flip-flop, out' = not (out or (p and mod_out)), which toggles `out` and holds it low for one extra input period when the modulus flip-flop is set and p is high;
- the modulus flip-flop, mod_out' = out and mod_in, which is high for exactly one input period of the cell, once in every output period in which `mod_in` is high.

`out` clocks the next cell and `mod_out` is the `mod_in` of the previous cell. The last cell in use has `mod_in` high, so a modulus pulse runs back down the chain once per count and every cell with its p bit set swallows one of its input periods. Each cell reads its p bit at the edge that ends its own `mod_out` pulse.

The flip-flop outputs are the dynamic third-stage nodes. Both state nodes were chosen so that they never hold a 1 across a clock edge, because the third stage of a TSPC flip-flop dips when it captures a 1 on top of a 1, and such a dip on `out` would clock the next cell. Each output node also carries a weak keeper (two single-fin devices in series) so that a cell whose clock is stopped low keeps its state for as long as needed.

## Range extension

`mmd_ext` does three things:

- It gates the clock of the fourth cell with `out2` through a latch that is transparent while `out2` is low, so the gated clock `clk3` has no runt pulses. The enable is p4 or out3 or not mod3. With p4 low the fourth cell is clocked only until it reaches its start-of-count state (out3 low, mod3 high) and then stops there, whatever state it started from.
- It drives the modulus input of the third cell with mod3 or not p4, so the third cell is the last cell while p4 is low.
- It buffers `mod2`, the modulus output of the third cell, to `fb`.

The fourth cell sits in its start-of-count state at every fb edge in normal counting as well. When p4 falls at the start of a count, the clock gate closes before the next `out2` edge and the cell stops in that state. When p4 rises, the cell restarts from exactly the state it would have had if it had never been bypassed, so the first count of 16 or more is already right. A bypassed cell that kept counting would instead be partway through its own cycle when p4 returned, and the first long count would be about 8 input periods off.

## Feedback output

`fb` rises once per count on the edge of `mod2`, in both ranges, and stays high for one period of `out1` (4 to 6 input periods). The fb path is launched by the input clock through the first cell, the second cell and the modulus flip-flop of the third cell.

The p word is registered on the rising edge of fb. The cells read their p bits no earlier than four input periods after that edge, and the fourth cell's clock gate samples p4 no earlier than that either. The register output must therefore be settled within 3 input periods of fb rising (625 ps at 4.8 GHz, 430 ps at 7 GHz). The kit flip-flops of the testbench meet it at every corner.

`out1`, the output of the second cell, is brought out as `clk4` for the counter of the gain calibration. At N = 16 it is the input clock divided by 4.

## Testbench

`benches/mmd.tcl` drives the divider as the loop and the logic will. Kit cells are taken from the kit netlist with each extracted net lumped into one capacitance, as in the loop bench. The input clock `clk` is driven by a kit INVx3, whose input is a smooth source, tanh of a sine, with a 5 ps 20-80% edge at every frequency. The source has no corners, so the time step does not restart at every clock edge, and at typical the delay from `clk` to `fb` is within 0.2 ps of that with the earlier pulse through three kit inverters (within 1 ps at the other corners). Each p bit comes from a DFFHQNx1 clocked by fb, as in the p register, and its D pin is driven by a PWL source with the inverted bit. `fb` is loaded by those five flip-flops and a NAND2 input, and `clk4` by the clock pin of one DFFHQNx1. Every run starts from a 100 ps supply ramp with `uic`, because the operating point of the full divider does not converge, and the real part powers up the same way.

The bench runs in two parts, each a signoff bench of its own and each one deck, so that the planted fault reruns only the shorter one.

- `mmd` (`tclsh benches/mmd.tcl sequence`, deck `sequence.sp`, 88.1 ns): every ordered pair of 15 to 18 and two counts each of 11 to 16, through the register.
- `mmd_stream` (`tclsh benches/mmd.tcl stream`, deck `stream.sp`, 120 ns): a 16-count stretch of the tones' MASH streams at 4.8 GHz, then the speed points at 3, 7 and 9 GHz in the same run.

The counting is done by `altone.divider` in the model package. It finds the input edge that launched each fb edge, counts input periods between launches, and reads the registered word from the p pins in the middle of each period. Every period is checked against the word that was registered for it.

### Word sequences

Both decks hold N = 16 from power-up. The first fb edge comes 16.2 to 20.7 input cycles after the clock starts (fast_cold to slow_hot). The count that starts there is not checked, and the next one, also at 16, is. The words are planned from a first fb edge at 18 cycles, so no separate start-up run is needed. In lock fb rises with the reference, and the MASH word is launched on the falling reference edge, half a reference period later. The bench therefore launches each word half a count after the planned fb edge that starts the count before it. Over the spread of the first edge a launch falls between 3 and 8 cycles into an 11-cycle count, well clear of both fb edges, and `played_missing` and `transitions_missing` would show a word that was registered a count early or late. `first_fb_periods` gives the first edge of each run.

At every fb edge the first three cells are at the start of a count and the fourth cell is parked or at the start of its own cycle. A count therefore depends only on its own word and on the word before it, which sets the register's previous state and the fourth cell's. After the checked 16 the sequence part plays:

15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 14 14 13 13 12 12 11 11

This holds each of the 16 ordered pairs of 15 to 18 once, which is the shortest such sequence, and two counts each of 11 to 16. It opens with 15 15 16, where a fourth cell left running while bypassed shows first. The range ends 8 and 31 are not played, because no row asks for them and mission and test modes stay within 11 to 18.

The MASH makes 10 of the 16 ordered pairs of 15 to 18. It never repeats 15 or 18, never steps between 18 and 16 or 17, and reaches 18 only from 15 and back, which is its largest step. `python -m altone.divider stretch TONE --length 16` takes the count stream N of `model/altone/tone.py` for the first 65536 reference cycles and finds the 16-count stretch that holds the most of its pairs (the earliest of equal ones). Each holds 9 of the 10 pairs, including 15 18 15. The shortest stretches that hold all 10 are 29 and 30 counts long and cost about twice the CPU, and the pair they add is played by the sequence part.

| Tone | First sample | Stretch |
|---|---|---|
| 1 MHz | 2659 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |
| 20 MHz | 1085 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |

Both tones give the same stretch, so the stream part plays it once (`stretches_played = 1`). Tone settings that gave two different stretches would play both, one after the other. The stretch must reach the register whole, which `played_missing` checks.

### Speed points

After the stretch the input frequency moves to 3, 7 and 9 GHz in turn. Each change is made in the middle of a count, at a cycle start where the source sits flat at its low level, and that count is not checked. The words at each frequency give two steady counts each of N = 15 and N = 16, that is counts whose word is the same as the one before:

| Frequency | Count holding the change | Checked counts |
|---|---|---|
| 3 GHz | 16 | 16 16 15 15 15 |
| 7 GHz | 15 | 15 15 16 16 16 |
| 9 GHz | 16 | 16 16 15 15 15 |

A point passes when every steady count is right. The one count at a change of word in each point is counted apart as `speed_switch_miscounts`, because the word moves from count to count only in test mode, at 4.8 GHz in lock, where the stretch and the sequence part check every change. The 4.8 GHz point is the stretch. `clk4` is measured over the counts at N = 16 at 9 GHz, above the fastest band of the oscillator at any corner.

### Time step

The largest step is 5.2 ps (40 steps in a 4.8 GHz period) at every frequency. Larger steps stop ngspice on a tiny time step at a kit cell, and at fast_cold even 5.2 ps stops within the first few ns (see the failure notes on the larger step and on the bench CPU). A run that stops on a tiny time step is repeated with 0.6 times its step, at most twice, and the bench prints the number of repeats. Newton stops at `reltol=1e-2`, `vntol=1e-4` and `abstol=1e-9`, because the counts are digital, and this takes 14% of the iterations off.

### Figures

| Figure | Meaning |
|---|---|
| counts_checked | fb periods checked at 4.8 GHz |
| miscounts | periods at 4.8 GHz whose count differs from the registered word |
| transitions_missing | ordered pairs of 15 to 18, repeats included, that were not played at 4.8 GHz |
| steady_missing | counts from 11 to 16 that were not held for two periods at 4.8 GHz |
| played_missing | played word runs that did not reach the register whole |
| first_fb_periods | input cycles from the clock start to the first fb edge |
| delay_ps | clk rising to fb rising at N = 16, following the chain of launching edges |
| fb_high_min_periods | shortest fb high time, in input periods |
| power_mw | mean power of the `mmd` supply over the periods at N = 16 at 4.8 GHz |
| stretches_played | MASH stretches played, one when both tones give the same |
| clk4_duty_pct | mean duty cycle of `clk4` over the counts at N = 16 at 9 GHz |
| clk4_swing_pct | smallest peak-to-peak swing of `clk4` in one cycle at N = 16 and 9 GHz, as a share of vdd |
| fmax_ok_ghz | highest of 3, 4.8, 7 and 9 GHz at which that point and every lower one count right at N = 15 and at N = 16 |
| speed_switch_miscounts | wrong counts at a change of word at 3, 7 and 9 GHz |
| time_points, newton_iterations | accepted time points and Newton iterations of the run that finished |
| step_retries | runs repeated with a smaller step |
| cpu_s | ngspice user and system time of the bench, repeats included |

## Results

All figures are from the schematic (transistors), from `signoff sim` runs of each part at each corner: the `mmd` runs at commit 37d1773 and the `mmd_stream` runs at commit 309dd29. The sequence deck is the same at both commits. The later move of the fmax rule into `altone.divider` gives the same figures from the same pass flags.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `mmd`: counts_checked | 25 | 25 | 25 |
| `mmd`: miscounts | 0 | 0 | 0 |
| `mmd`: transitions_missing | 0 | 0 | 0 |
| `mmd`: steady_missing | 0 | 0 | 0 |
| `mmd`: played_missing | 0 | 0 | 0 |
| `mmd`: first_fb_periods | 20.41 | 20.65 | 16.24 |
| `mmd`: delay_ps | 132.9 | 181.3 | 98.09 |
| `mmd`: fb_high_min_periods | 3.997 | 4.001 | 4.006 |
| `mmd`: power_mw | 0.01168 | 0.01020 | 0.01405 |
| `mmd`: step_retries | 0 | 0 | 1 |
| `mmd`: cpu_s | 268.6 | 250.4 | 374.6 |
| `mmd_stream`: counts_checked | 17 | 17 | 17 |
| `mmd_stream`: miscounts | 0 | 0 | 0 |
| `mmd_stream`: played_missing | 0 | 0 | 0 |
| `mmd_stream`: clk4_duty_pct | 49.67 | 49.47 | 49.97 |
| `mmd_stream`: clk4_swing_pct | 103.0 | 102.5 | 103.4 |
| `mmd_stream`: fmax_ok_ghz | 9 | 7 | 9 |
| `mmd_stream`: speed_switch_miscounts | 0 | 1 | 0 |
| `mmd_stream`: step_retries | 0 | 0 | 1 |
| `mmd_stream`: cpu_s | 318.6 | 332.4 | 473.4 |

At slow_hot every count at N = 15 was 14 at 9 GHz, the change from 16 included, while N = 16 and every count at 7 GHz and below were right. The first cell does not swallow its extra period there. The same miss shows with the earlier clock drive and with N = 15 held from power-up, and the earlier bench reported 9 GHz only because of a fault in its fmax rule (see the failure note on the masked fmax). The count flip-flop is sized for 7 GHz, and 9 GHz lies above the highest frequency that the oscillator reaches at any corner, so the `mmd_speed` row (at least 7 GHz) is met and the calibration counter still sees a clean `clk4` in every band. The swing of `clk4` exceeds vdd by a few percent because the edges couple into the node.

With the clock gate of the fourth cell tied open (`tests/faults/mmd_free_running_cell.patch`), the `mmd` part, run by `signoff sim` on a patched copy, fails `mmd_counts` at every corner:

| Fault run | typical | slow_hot | fast_cold |
|---|---|---|---|
| miscounts | 1 | 1 | 1 |
| played_missing | 1 | 1 | 1 |
| cpu_s | 179.0 | 243.5 | 304.0 |

The miscount is the first 16 after two counts of 15, which is the fault the gate is there to prevent.

The power is that of the divider supply alone. The input clock pin is charged by its driver, which is the ring buffer in the loop.

With doubled wire loads (cwire = 0.3 fF) at slow_hot every count was still right, the delay grew to 228.7 ps and the shortest fb high time was 3.99 input periods. That run used an earlier version of the bench with kit cells that kept their extracted resistor networks.

### CPU time

The two parts took 14.9 and 18.7 CPU-minutes over the three corners, 33.6 in all, against 26 and 32 in the clean-clone CI run at 6ea9786, and the fault's rerun of the sequence part took 12.1 against 21. This is still about twice the 16 CPU-minutes of the plan's budget. In the clean-clone CI run at 3c061a8 the two parts took 14.6 and 19.5 CPU-minutes and the fault's rerun 11.6. The savings come from:

- one deck a part, with no start-up run and no separate speed decks (88.1 and 120 ns against about 115 and 158 ns);
- a clock source without corners, which takes the extra time points at every clock edge away (195 points a ns, close to the 192 of the 5.2 ps step);
- Newton tolerances loosened for digital counts (3.4 iterations a point against 4.0 on the start-up deck with the same source and default tolerances);
- the dropped range ends 8 and 31 and the word inverters.

The step itself could not be raised (see the failure note on the bench CPU), and every simulated ns costs about 3 s of CPU at typical and slow_hot. CPU seconds on the shared machine vary by up to a third for the same work: the fault run at typical made as many Newton iterations as the clean run (58667 against 58140) in 179 s against 269 s, so `newton_iterations` is the steadier measure. At fast_cold both parts stop early at 5.2 ps and run at 3.12 ps, which costs 1.4 to 1.5 times as much. The sequence part is already the shortest word list that holds every row's pairs and steady counts, and the stretch is the 16 counts that its row names, so the rest of the budget cannot be met at this step without dropping checks.

## Open items

- The two parts take about twice their CPU budget, as above.
- The words are launched from planned fb edges rather than from a 300 MHz reference. At 4.8 GHz the launch falls 1.0 to 2.5 ns after fb for counts of 15 to 18 over the corners, where the falling reference edge sits 1.67 ns after fb in lock, give or take the 208 ps by which the MASH moves fb.
- The fmax grid has no point between 7 and 9 GHz, so the real limit of the first cell at slow_hot, somewhere in that span, is not measured by the bench.
- Doubled wire loads have been run at slow_hot only, and with the earlier bench. The crossed corners (slow and cold, fast and hot at low supply) have not been run.
- No mismatch run has been made. The keeper ratio in the third stage of each flip-flop is the place where mismatch would show first.
- The operating point of the full divider does not converge, so a deck that contains `mmd` must start from a supply ramp with `uic` or give initial conditions.
- The p register is assumed to be kit flip-flops clocked directly by fb, as in the bench.
