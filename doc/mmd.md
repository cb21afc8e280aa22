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

`benches/mmd.tcl` drives the divider as the loop and the logic will. Kit cells are taken from the kit netlist with each extracted net lumped into one capacitance, as in the loop bench. The input clock comes from a pulse source with 15 ps edges through three kit inverters (INVx1, INVx2, INVx3). In the stream runs each p bit comes from a kit inverter into a DFFHQNx1 clocked by fb, as in the p register. `fb` is loaded by those five flip-flops and a NAND2 input, and `clk4` by the clock pin of one DFFHQNx1. Every run starts from a 100 ps supply ramp with `uic`, because the operating point of the full divider does not converge, and the real part powers up the same way. The first fb period after the input clock starts comes from the power-up state and is not checked.

The bench runs in two parts, each a signoff bench of its own, so that the planted fault reruns only the short one.

- `mmd` (`tclsh benches/mmd.tcl sequence`): `phase.sp` holds N = 16 at 4.8 GHz for 42 input periods, to find where the counts fall after the supply ramp (the first count was 16 to 20 input periods long). `sequence.sp` repeats that start exactly and plays, through the register, every ordered pair of 15 to 18, two counts each of 11 to 14 and both range ends.
- `mmd_stream` (`tclsh benches/mmd.tcl stream`): the same `phase.sp`, then `stream.sp`, which plays a 16-count stretch of the tones' MASH streams through the register, and the speed points `speed3.0_16.sp`, `speed3.0_15.sp` and the same at 7 and 9 GHz, which hold N = 16 or N = 15 with p from kit inverters long enough for two checked counts after a first count of up to 24 input periods.

The counting is done by `altone.divider` in the model package. It finds the input edge that launched each fb edge, counts input periods between launches, and reads the registered word from the p pins in the middle of each period. Every period is checked against the word that was registered for it.

### Word sequences

In lock fb rises with the reference, and the MASH word is launched on the falling reference edge, half a reference period later. The bench launches each word half a count after the fb edge that starts the count before it, and a quarter of an input period after an input edge, because a PWL corner within a picosecond of a clock corner has stopped ngspice (see the failure note on the bench time step). The register therefore sees its input move in the middle of a count, as in the loop.

At every fb edge the first three cells are at the start of a count and the fourth cell is parked or at the start of its own cycle. A count therefore depends only on its own word and on the word before it, which sets the register's previous state and the fourth cell's. The sequence part plays every ordered pair once:

16, then 15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 15 16 11 11 12 12 13 13 14 14 8 31 16

It opens with 15 15 16, where a fourth cell left running while bypassed shows first.

The MASH makes 10 of the 16 ordered pairs of 15 to 18. It never repeats 15 or 18, never steps between 18 and 16 or 17, and reaches 18 only from 15 and back, which is its largest step. `python -m altone.divider stretch TONE --length 16` takes the count stream N of `model/altone/tone.py` for the first 65536 reference cycles and finds the 16-count stretch that holds the most of its pairs (the earliest of equal ones). Each holds 9 of the 10 pairs, including 15 18 15. The shortest stretches that hold all 10 are 29 and 30 counts long and cost about twice the CPU, and the pair they add is played by the sequence part.

| Tone | First sample | Stretch |
|---|---|---|
| 1 MHz | 2659 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |
| 20 MHz | 1085 | 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 |

Both tones give the same stretch, so `stream.sp` plays it once (`stream_runs = 1`). Tone settings that gave two different stretches would play both, in `stream1mhz.sp` and `stream20mhz.sp`. Every stretch played must reach the register whole, which `played_missing` checks.

### Time step

The largest step is 5.2 ps in every deck (40 steps in a 4.8 GHz period). Larger steps stop ngspice on a tiny time step at the first kit clock inverter, whatever the solver or method (see the failure note on the larger step). A run that stops on a tiny time step is repeated with 0.6 times its step, at most twice, and the bench prints the number of repeats.

### Figures

| Figure | Meaning |
|---|---|
| counts_checked | fb periods checked in the part's word runs |
| miscounts | periods whose count differs from the registered word |
| transitions_missing | ordered pairs of 15 to 18, repeats included, that the part's word runs did not play |
| steady_missing | counts from 11 to 16 that were not held for two periods |
| played_missing | word runs whose words did not reach the register whole |
| delay_ps | clk rising to fb rising at N = 16, following the chain of launching edges |
| fb_high_min_periods | shortest fb high time, in input periods |
| power_mw | mean power of the `mmd` supply over the periods at N = 16 at 4.8 GHz |
| clk4_duty_pct | mean duty cycle of `clk4` at N = 16 and 9 GHz |
| clk4_swing_pct | smallest peak-to-peak swing of `clk4` in one cycle at N = 16 and 9 GHz, as a share of vdd |
| fmax_ok_ghz | highest of 3, 4.8, 7 and 9 GHz at which that point and every lower one count right at N = 15 and at N = 16 |
| step_retries | runs repeated with a smaller step |
| cpu_s | ngspice user and system time of the bench, repeats included |

## Results

All figures are from the schematic (transistors), from the clean-clone `.ci/run` at commit 6ea9786.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| `mmd`: counts_checked | 30 | 30 | 30 |
| `mmd`: miscounts | 0 | 0 | 0 |
| `mmd`: transitions_missing | 0 | 0 | 0 |
| `mmd`: steady_missing | 0 | 0 | 0 |
| `mmd`: played_missing | 0 | 0 | 0 |
| `mmd`: delay_ps | 132.723 | 182.222 | 97.6763 |
| `mmd`: cpu_s | 457.1 | 433.1 | 667.8 |
| `mmd_stream`: counts_checked | 17 | 17 | 17 |
| `mmd_stream`: miscounts | 0 | 0 | 0 |
| `mmd_stream`: played_missing | 0 | 0 | 0 |
| `mmd_stream`: clk4_duty_pct | 49.9011 | 49.5122 | 50.0078 |
| `mmd_stream`: clk4_swing_pct | 102.361 | 102.56 | 103.955 |
| `mmd_stream`: fmax_ok_ghz | 9.0 | 9.0 | 9.0 |
| `mmd_stream`: step_retries | 2 | 0 | 8 |
| `mmd_stream`: cpu_s | 602.7 | 525.8 | 792.7 |

With the clock gate of the fourth cell tied open (`tests/faults/mmd_free_running_cell.patch`), the `mmd` part at typical, run on a patched copy, reports 2 miscounts, transitions_missing = 2 and played_missing = 1 (cpu_s = 323). The first is a count of 8 where the word asked for 16 after two counts of 15, which is the fault the gate is there to prevent.

The earlier one-part bench, which played the 29- and 30-count stretches with their tails in two runs, gave 0 miscounts at every corner, fmax_ok_ghz = 9 at every corner, `clk4` duty of 49.9, 49.5 and 50.0% and swing of 102.4, 102.6 and 104.0% of vdd at typical, slow_hot and fast_cold, and took 1067, 1121 and 1518 CPU-seconds. 9 GHz lies above the highest frequency that the oscillator reaches at any corner, so the calibration counter sees a clean clock in every band. The swing exceeds vdd by a few percent because the edges couple into the node.

The power is that of the divider supply alone. The input clock pin is charged by its driver, which is the ring buffer in the loop.

With doubled wire loads (cwire = 0.3 fF) at slow_hot every count was still right, the delay grew to 228.7 ps and the shortest fb high time was 3.99 input periods. That run used an earlier version of the bench with kit cells that kept their extracted resistor networks.

### CPU time

Every input period costs 0.6 to 0.9 s of CPU, because ngspice stops above a 5.2 ps step at a kit clock inverter (see the failure note on the larger step) and each period holds two clock edges that set the step anyway. In the CI run at 6ea9786 the sequence part took 26 CPU-minutes over the three corners and the stream part 32, and the fault reruns the sequence part, against 16 CPU-minutes in the plan's budget.

## Open items

- The bench's CPU time is far above its budget, as above.
- The words are launched from fb rather than from a 300 MHz reference. At 4.8 GHz the launch falls about 1.5 to 2 ns after fb for counts of 15 to 18, where the falling reference edge sits 1.67 ns after fb in lock, give or take the 208 ps by which the MASH moves fb.
- The fmax grid ends at 9 GHz, so the real limit of the first cell is not measured by the bench.
- Doubled wire loads have been run at slow_hot only, and with the earlier bench. The crossed corners (slow and cold, fast and hot at low supply) have not been run.
- No mismatch run has been made. The keeper ratio in the third stage of each flip-flop is the place where mismatch would show first.
- The operating point of the full divider does not converge, so a deck that contains `mmd` must start from a supply ramp with `uic` or give initial conditions.
- The p register is assumed to be kit flip-flops clocked directly by fb, as in the bench.
