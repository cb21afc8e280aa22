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

The divider benches drive the divider as the loop and the logic will. Kit cells are taken from the kit netlist with each extracted net lumped into one capacitance, as in the loop bench. The input clock `clk` is driven by a kit INVx3, whose input is a smooth source, tanh of a sine, with a 5 ps 20-80% edge at every frequency. The source has no corners, so the time step does not restart at every clock edge, and at typical the delay from `clk` to `fb` is within 0.2 ps of that with the earlier pulse through three kit inverters (within 1 ps at the other corners). Every run starts from a 100 ps supply ramp with `uic`, because the operating point of the full divider does not converge, and the real part powers up the same way.

The p register is one kit DFFHQNx1 clocked by fb. Its D pin toggles with every word launched, and each p pin is driven by a kit INVx1 whose input is a behavioural source that moves from the last even word to the last odd word, or back, in proportion to that flip-flop's output, so each inverter input has the flip-flop's own edge. The five bits therefore change together, with the delay from fb to the output of a real kit flip-flop and one kit inverter, and each pin sees a real driver. The other four clock pins of the register and the clock pin of the calibration counter on `clk4` are each modelled as the two-inverter clock buffer of DFFHQNx1 with its lumped net capacitances, and `fb` also drives a NAND2 input. With five full flip-flops on the p pins a deck took twice the CPU.

The benches share `benches/divider_decks.tcl`, and each has its own driver and one deck:

| Bench | Driver | Deck | Length | Checks |
|---|---|---|---|---|
| `mmd_steady` | benches/mmd_steady.tcl | steady.sp | 15.7 ns | two counts of 15 and the 16 after them |
| `mmd` | benches/mmd.tcl | sequence.sp | 85.3 ns | every ordered pair of 15 to 18 and two counts each of 11 to 16 |
| `mmd_stream` | benches/mmd_stream.tcl | stream.sp | 117.4 ns | a 16-count stretch of the tones' MASH streams at 4.8 GHz, then the speed points at 3, 7 and 9 GHz |

The planted fault reruns only `mmd_steady`, which is the shortest deck that shows a fourth cell left running while bypassed.

The counting is done by `altone.divider` in the model package. It finds the input edge that launched each fb edge, counts input periods between launches, and reads the registered word from the p pins in the middle of each period. Every period is checked against the word that was registered for it. A run in which no count at 16 is right still gives its miscounts, and then leaves out `delay_ps` and `power_mw`.

### Word sequences

Every deck holds N = 16 from power-up, with the clock at 9 GHz until cycle 27, where it moves to 4.8 GHz. The first fb edge comes 20.6 to 21.4 cycles after the clock starts (fast_cold to slow_hot), so the change falls inside the first count, about six cycles after its fb edge. That count is not checked, and the 4.8 GHz window opens at the change. The 9 GHz start takes 2.6 ns off each deck, and N = 16 counts right at 9 GHz at every corner.

The words are planned from a first fb edge at 21 cycles. In lock fb rises with the reference, and the MASH word is launched on the falling reference edge, half a reference period later. The bench therefore launches each word half a count after the planned fb edge that starts the count before it. Over the spread of the first edge a launch falls between 5.3 and 6.1 cycles into an 11-cycle count, well clear of both fb edges, and `played_missing` and `transitions_missing` would show a word that was registered a count early or late. `first_fb_periods` gives the first edge of each run. Each deck ends four cycles after its last planned fb edge.

At every fb edge the first three cells are at the start of a count and the fourth cell is parked or at the start of its own cycle. A count therefore depends only on its own word and on the word before it, which sets the register's previous state and the fourth cell's.

`mmd_steady` plays 15 15 16 straight after the unchecked count, so all three counts are checked. The unchecked 16 leaves the fourth cell at the start of its own cycle, because fb rises only while that cell's modulus output is high. Two counts of 15 then clock a bypassed cell that keeps running to a state other than its start state, and the 16 after them is the first count that such a cell gets wrong. A single count of 15 is not enough to show it.

After the checked 16 the `mmd` deck plays:

15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 14 14 13 13 12 12 11 11

This holds each of the 16 ordered pairs of 15 to 18 once, which is the shortest such sequence, and two counts each of 11 to 16. The steady counts stay in this deck, because they would add 20.8 ns to `mmd_steady`, which the fault reruns at every corner. The range ends 8 and 31 are not played, because no row asks for them and mission and test modes stay within 11 to 18.

The MASH makes 10 of the 16 ordered pairs of 15 to 18. It never repeats 15 or 18, never steps between 18 and 16 or 17, and reaches 18 only from 15 and back, which is its largest step. `python -m altone.divider stretch TONE --length 16` takes the count stream N of `model/altone/tone.py` for the first 65536 reference cycles and finds the 16-count stretch that holds the most of its pairs (the earliest of equal ones). Each holds 9 of the 10 pairs, including 15 18 15. The shortest stretches that hold all 10 are 29 and 30 counts long and cost about twice the CPU, and the pair they add is played by the `mmd` deck.

| Tone | First sample | Stretch |
|---|---|---|
| 1 MHz | 2659 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |
| 20 MHz | 1085 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |

Both tones give the same stretch, so `mmd_stream` plays it once (`stretches_played = 1`). Tone settings that gave two different stretches would play both, one after the other. The stretch must reach the register whole, which `played_missing` checks.

### Speed points

After the stretch the input frequency moves to 3, 7 and 9 GHz in turn. Each change is made in the middle of a count, at a cycle start where the source sits flat at its low level, and that count is not checked. The words at each frequency give two steady counts each of N = 15 and N = 16, that is counts whose word is the same as the one before:

| Frequency | Count holding the change | Checked counts |
|---|---|---|
| 3 GHz | 16 | 16 16 15 15 15 |
| 7 GHz | 15 | 15 15 16 16 16 |
| 9 GHz | 16 | 16 16 15 15 15 |

A point passes when every steady count is right. The one count at a change of word in each point is counted apart as `speed_switch_miscounts`, because the word moves from count to count only in test mode, at 4.8 GHz in lock, where the stretch and the `mmd` deck check every change. The 4.8 GHz point is the stretch. `clk4` is measured over the counts at N = 16 at 9 GHz, above the fastest band of the oscillator at any corner.

### Time step

The largest step is 5.2 ps (40 steps in a 4.8 GHz period) at every frequency. Larger steps stop ngspice on a tiny time step at a kit cell, and at fast_cold even 5.2 ps stops within the first few ns (see the failure notes on the larger step and on the bench CPU). Each deck runs through the shared ngspice runner with the steps 5.2, 3.12 and 1.872 ps, tried in turn when a run stops on a tiny time step, and the bench prints the number of repeats. Each repeat is written as a deck of its own (`sequence_retry1.sp` and so on), because the runner's CPU tally stops a bench when one deck name ends twice. Newton stops at `reltol=1e-2`, `vntol=1e-4` and `abstol=1e-9`, because the counts are digital, and this takes 14% of the iterations off.

### Figures

| Figure | Meaning |
|---|---|
| counts_checked | fb periods checked at 4.8 GHz |
| miscounts | periods at 4.8 GHz whose count differs from the registered word |
| transitions_missing | ordered pairs of 15 to 18, repeats included, that were not played at 4.8 GHz |
| steady_missing | counts from 11 to 16 that were not held for two periods at 4.8 GHz |
| played_missing | played word runs that did not reach the register whole |
| first_fb_periods | cycles of the 9 GHz start-up from the clock start to the first fb edge |
| delay_ps | clk rising to fb rising at N = 16, following the chain of launching edges |
| fb_high_min_periods | shortest fb high time, in input periods |
| power_mw | mean power of the `mmd` supply over the periods at N = 16 at 4.8 GHz |
| stretches_played | MASH stretches played, one when both tones give the same |
| clk4_duty_pct | mean duty cycle of `clk4` over the counts at N = 16 at 9 GHz |
| clk4_swing_pct | smallest peak-to-peak swing of `clk4` in one cycle at N = 16 and 9 GHz, as a share of vdd |
| fmax_ok_ghz | highest of 3, 4.8, 7 and 9 GHz at which that point and every lower one count right at N = 15 and at N = 16 |
| speed_switch_miscounts | wrong counts at a change of word at 3, 7 and 9 GHz |
| time_points, newton_iterations | accepted time points and Newton iterations of the run that finished |
| step_retries | runs repeated with a smaller step after a stop on a tiny time step |
| cpu_s | ngspice user and system time of the bench, repeats included |

## Results

All figures are from the schematic (transistors), from `signoff sim` runs of each bench at each corner at commit a8317b2.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `mmd_steady`: counts_checked | 3 | 3 | 3 |
| `mmd_steady`: miscounts | 0 | 0 | 0 |
| `mmd_steady`: played_missing | 0 | 0 | 0 |
| `mmd_steady`: step_retries | 0 | 0 | 1 |
| `mmd_steady`: cpu_s | 28.5 | 23.5 | 42.4 |
| `mmd`: counts_checked | 25 | 25 | 25 |
| `mmd`: miscounts | 0 | 0 | 0 |
| `mmd`: transitions_missing | 0 | 0 | 0 |
| `mmd`: steady_missing | 0 | 0 | 0 |
| `mmd`: played_missing | 0 | 0 | 0 |
| `mmd`: first_fb_periods | 20.97 | 21.43 | 20.65 |
| `mmd`: delay_ps | 131.6 | 178.6 | 96.96 |
| `mmd`: fb_high_min_periods | 3.997 | 3.999 | 4.005 |
| `mmd`: power_mw | 0.01150 | 0.01002 | 0.01388 |
| `mmd`: step_retries | 0 | 0 | 1 |
| `mmd`: cpu_s | 137.9 | 108.2 | 220.4 |
| `mmd_stream`: counts_checked | 17 | 17 | 17 |
| `mmd_stream`: miscounts | 0 | 0 | 0 |
| `mmd_stream`: played_missing | 0 | 0 | 0 |
| `mmd_stream`: clk4_duty_pct | 49.84 | 49.46 | 49.91 |
| `mmd_stream`: clk4_swing_pct | 102.4 | 102.6 | 103.5 |
| `mmd_stream`: fmax_ok_ghz | 9 | 7 | 9 |
| `mmd_stream`: speed_switch_miscounts | 0 | 1 | 0 |
| `mmd_stream`: step_retries | 0 | 0 | 1 |
| `mmd_stream`: cpu_s | 190.7 | 189.2 | 302.2 |

Against the bench with five register flip-flops (runs at commits 37d1773 and 309dd29), every count and pass flag is the same, the delay from `clk` to `fb` is 1.1 to 2.7 ps shorter and the power 1 to 2% lower. We take this to be the clock buffers, which load `fb` a little less than whole flip-flops do.

At slow_hot every count at N = 15 was 14 at 9 GHz, the change from 16 included, while N = 16 and every count at 7 GHz and below were right. The first cell does not swallow its extra period there. The same miss shows with the earlier clock drive and with N = 15 held from power-up, and the earlier bench reported 9 GHz only because of a fault in its fmax rule (see the failure note on the masked fmax). The count flip-flop is sized for 7 GHz, and 9 GHz lies above the highest frequency that the oscillator reaches at any corner, so the `mmd_speed` row (at least 7 GHz) is met and the calibration counter still sees a clean `clk4` in every band. The swing of `clk4` exceeds vdd by a few percent because the edges couple into the node.

With the clock gate of the fourth cell tied open (`tests/faults/mmd_free_running_cell.patch`), `mmd_steady` fails `mmd_steady_counts` at every corner. These figures are from the faults check of `signoff run --only faults` at commit a8317b2, on a copy whose configuration held this fault alone. The check then starts a run of every bench on the clean copy, which was stopped, and the clean figures are those above.

| Fault run | typical | slow_hot | fast_cold |
|---|---|---|---|
| counts read for the words 15 15 16 | 15 15 8 | 15 15 8 | 15 15 8 |
| miscounts | 1 | 1 | 1 |
| played_missing | 0 | 0 | 0 |
| step_retries | 0 | 0 | 1 |
| cpu_s | 31.6 | 25.0 | 46.8 |

The 16 after two counts of 15 counts 8, which is the fault that the clock gate is there to prevent.

The power is that of the divider supply alone. The input clock pin is charged by its driver, which is the ring buffer in the loop.

With doubled wire loads (cwire = 0.3 fF) at slow_hot every count was still right, the delay grew to 228.7 ps and the shortest fb high time was 3.99 input periods. That run used an earlier version of the bench with kit cells that kept their extracted resistor networks.

### CPU time

The CPU of each bench, from the runs above, is:

| Bench | typical | slow_hot | fast_cold | CPU-minutes |
|---|---|---|---|---|
| `mmd_steady` | 28.5 | 23.5 | 42.4 | 1.6 |
| `mmd` | 137.9 | 108.2 | 220.4 | 7.8 |
| `mmd_stream` | 190.7 | 189.2 | 302.2 | 11.4 |
| all divider benches | 357.1 | 320.9 | 565.0 | 20.7 |
| fault, `mmd_steady` patched | 31.6 | 25.0 | 46.8 | 1.7 |

The plan allows 26 CPU-minutes for the divider benches and 2 for the fault. With five register flip-flops the two earlier benches took 33.6 CPU-minutes, and the fault's rerun of the whole transition sequence took 12.1. The savings come from:

- one kit flip-flop and four clock buffers in place of the five flip-flops of the p register, which halves the CPU of a simulated ns (about 1.6 s at typical against 3.0, at 3.4 to 3.5 Newton iterations a time point in both);
- the 9 GHz start-up up to the middle of the unchecked first count, 2.6 ns off each deck;
- the fault aimed at the 15.7 ns steady deck instead of the 85 ns transition deck.

Earlier savings still hold: one deck a bench with no start-up run, a clock source without corners (195 time points a ns, close to the 192 of the 5.2 ps step), and Newton tolerances loosened for digital counts.

In the clean-clone CI run at f21f3d1 pinned to two cores, with each p pin on its kit INVx1, the three benches took 698, 384 and 615 s at typical, slow_hot and fast_cold (28.3 CPU-minutes) and the fault 1.7 CPU-minutes, with the same counts and flags as above. There `mmd_stream` at typical stopped at 5.2 ps and ran at 3.12 ps (481 s), which takes the benches over their line of 26 (design note "CI time").

That stop came from the p drivers, whose inputs switched inside one 5.2 ps step. With the inputs following the flip-flop output in proportion, `mmd_stream` at typical runs through at 5.2 ps in 241.1 s and 81601 Newton iterations, with every count and flag as before (scratch runs of `signoff sim` on the schematic, failure note on the stream bench's p driver edges).

Every deck at fast_cold stops at 5.2 ps within the first 0.35 ns and runs at 3.12 ps, which costs 1.5 to 1.6 times as much as at typical. CPU seconds on the shared machine vary for the same work. The `mmd_stream` run at typical at commit af27fa8 made 80132 Newton iterations in 171.6 s, against 81729 in 190.7 s at commit a8317b2, so `newton_iterations` is the steadier measure.

## Open items

- The words are launched from planned fb edges rather than from a 300 MHz reference. At 4.8 GHz the launch falls 1.5 to 2.1 ns after fb for counts of 15 to 18 over the corners, where the falling reference edge sits 1.67 ns after fb in lock, give or take the 208 ps by which the MASH moves fb.
- The fmax grid has no point between 7 and 9 GHz, so the real limit of the first cell at slow_hot, somewhere in that span, is not measured by the bench.
- Doubled wire loads have been run at slow_hot only, and with the earlier bench. The crossed corners (slow and cold, fast and hot at low supply) have not been run.
- No mismatch run has been made. The keeper ratio in the third stage of each flip-flop is the place where mismatch would show first.
- The operating point of the full divider does not converge, so a deck that contains `mmd` must start from a supply ramp with `uic` or give initial conditions.
- The p register is assumed to be kit flip-flops clocked directly by fb. The bench simulates one of them and moves the five bits together, so a skew between the bits of the real register is not covered.
