# Multi-modulus divider

The divider is a chain of four TSPC 2/3 cells in the usual modulus-chain arrangement, with a range extension that bypasses the last cell. With p4 high the chain divides by N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). With p4 low the fourth cell is parked and the first three cells divide by N = 8 + 4 p2 + 2 p1 + p0 (8 to 15), so the word p<4:0> is simply the binary N over 8 to 31. Mission mode uses 11 to 16 and the bandwidth self-test swings N over 15 to 18.

The leaf cells are hand-written ASAP7 RVT transistors, and `mmd.sp` is the level that connects them.

| File | Subcircuit ports |
|---|---|
| blocks/div23.sp | div23 in mod_in p mod_out out vdd vss |
| blocks/mmd_ext.sp | mmd_ext p4 out2 out3 mod3 mod2 clk3 mod_in2 fb vdd vss |
| blocks/mmd.sp (level) | mmd clk p0 p1 p2 p3 p4 fb vdd vss |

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

## Testbench

`benches/mmd.tcl` drives the divider as the loop and the logic will. Kit cells are taken from the kit netlist with each extracted net lumped into one capacitance, as in the loop bench. The input clock comes from a pulse source with 15 ps edges through three kit inverters (INVx1, INVx2, INVx3). Each p bit comes from a kit inverter into a DFFHQNx1 clocked by fb, and fb is loaded by those five flip-flops and a NAND2 input. Every run starts from a 100 ps supply ramp with `uic`, because the operating point of the full divider does not converge, and the real part powers up the same way. A run that stops on a tiny time step is repeated with half the maximum step, at most twice.

The bench runs these decks at the corner of its header:

- `phase.sp` runs four counts at N = 16 and 4.8 GHz to find where the counts fall after the supply ramp.
- `sequence.sp` repeats that start exactly and then plays a word sequence at 4.8 GHz, with each register input changing in the middle of a count. The sequence holds every ordered pair of counts from 15 to 18 (repeats included), two counts each of 11 to 16, and one count each of 8 and 31.
- `sweep3.0.sp`, `sweep7.0.sp` and `sweep9.0.sp` run N = 16 with p held by kit inverters at 3, 7 and 9 GHz.

The counting is done by `altone.divider` in the model package. It finds the input edge that launched each fb edge and counts input periods between launches, and it reads the registered word from the p pins in the middle of each period. The first period after the supply ramp is not checked.

| Figure | Meaning |
|---|---|
| counts_checked | fb periods checked in the sequence |
| miscounts | periods whose count differs from the registered word |
| transitions_missing | ordered pairs of 15 to 18, repeats included, that the sequence did not play |
| steady_missing | counts from 11 to 16 that were not held for two periods |
| delay_ps | clk rising to fb rising at N = 16, following the chain of launching edges |
| fb_high_min_periods | shortest fb high time, in input periods |
| power_mw | mean power of the `mmd` supply over one count at N = 16 and 4.8 GHz |
| fmax_ok_ghz | highest of 3, 4.8, 7 and 9 GHz at which that point and every lower one count right |
| step_retries | runs repeated with a smaller step |
| cpu_s | ngspice user time of the bench |

## Results

All figures are from the schematic (transistors), produced by `benches/mmd.tcl` with the corner header of each column (models, temperature, vdd, rscale, cscale and cwire = 0.15 fF of that corner).

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| counts_checked | 28 | 28 | 28 |
| miscounts | 0 | 0 | 0 |
| transitions_missing | 0 | 0 | 0 |
| steady_missing | 0 | 0 | 0 |
| delay_ps | 130.2 | 178.7 | 97.7 |
| fb_high_min_periods | 4.00 | 4.00 | 4.00 |
| power_mw | 0.0115 | 0.0100 | 0.0138 |
| fmax_ok_ghz | 9.0 | 9.0 | 9.0 |
| step_retries | 1 | 0 | 1 |
| cpu_s | 501 | 483 | 496 |

Every sweep point held its counts at every corner, so 3 GHz at slow_hot and 7 GHz at fast_cold are both met, and the bench grid stops at 9 GHz with no failure found. The power is that of the divider supply alone. The input clock pin is charged by its driver, which is the ring buffer in the loop.

With doubled wire loads (cwire = 0.3 fF) at slow_hot every count was still right, the delay grew to 228.7 ps and the shortest fb high time was 3.99 input periods. That run used an earlier version of the bench whose kit cells kept their extracted resistor networks.

With the clock gate of the fourth cell tied open (`tests/faults/mmd_free_running_cell.patch`), the bench at typical reports 2 miscounts and fmax_ok_ghz = 3.0. The first miscount is a count of 8 where the word asked for 16 after two counts of 15, which is the fault the gate is there to prevent. The second is a count of 15 for 31 right after a count of 8.

| Cell | Devices | Fins |
|---|---|---|
| div23 | 42 | 63 |
| mmd_ext | 34 | 46 |
| mmd (four div23 and one mmd_ext) | 202 | 298 |

## Open items

- The bench takes about 8 minutes of CPU time at each corner. Most of it is the word sequence, which runs 28 counts at steps of 1/50 of the input period.
- The fmax grid ends at 9 GHz, so the real limit of the first cell is not measured by the bench.
- Doubled wire loads have been run at slow_hot only. The crossed corners (slow and cold, fast and hot at low supply) have not been run.
- No mismatch run has been made. The keeper ratio in the third stage of each flip-flop is the place where mismatch would show first.
- The operating point of the full divider does not converge, so a deck that contains `mmd` must start from a supply ramp with `uic` or give initial conditions.
- The p register is assumed to be kit flip-flops clocked directly by fb, as in the bench.
