# Divider stream bench stopped at typical on the p drivers' edges

## What failed

`mmd_stream` at typical stopped with "Timestep too small" at 99.586 ns with its 5.2 ps step (trouble node `clk`) and ran again at 3.12 ps. This took the bench to 513 CPU-seconds. Before each p pin had its kit INVx1 driver, the same deck ran through at 5.2 ps in about 190.

## Cause

The stop falls on the fb edge that registers the change from 15 to 16 at 7 GHz, where all five p bits switch. Each INVx1 input was a tanh of the register flip-flop's output, five times as steep at mid-swing as that output. The flip-flop output takes about 10 ps to swing, but the tanh moved every driver input by 0.58 V inside the one 5.2 ps step in which `out0` of the first cell also fell. The Newton solve failed there and, as for the earlier stops of the divider decks, did not recover at any smaller step (failure note on the mmd bench held to a 5.2 ps step). The fb edge one count earlier fell at the same point of the clock, with no bit changing, and passed.

## Fix

Each driver input now follows the flip-flop output in proportion (`v(parity) / vdd` in place of the tanh), so it switches with the kit cell's own edge. The p pins now switch 1.0 to 2.2 ps later after fb, out of 38 to 73 ps. Every count, word and flag is unchanged at the three corners, and `mmd_stream` runs through at 5.2 ps at typical and slow_hot.

## At fast_cold

At fast_cold the 5.2 ps run still stops at 0.342 ns on `clk`, at the second rising edge of the clock source into the kit INVx3 and before any p pin moves, as it did before the drivers were added. The rerun at 3.12 ps takes 37840 time points, against 22808 to 22911 at 5.2 ps at the other corners. The tries, each on the fast_cold stream deck run by hand with the 5.2 ps step:

| Try | Stop |
|---|---|
| a breakpoint 2 ps before every clock source edge, from a PWL source with a corner there | 0.289 ns, `clk`, on a 4.16 ps step just after the breakpoint steps |
| a clock source edge of 8 ps (20-80%) in place of 5 ps | 0.233 ns, `clk` |
| tighter truncation-error control (`chgtol=1e-16`, then `chgtol=1e-17 trtol=1`) | 0.342 ns and 0.841 ns, `clk` |

These also stopped between 0.28 and 0.43 ns: gear, `maxord=1`, `xmu=0`, `itl4=50`, the default Newton tolerances, and the clock start moved from 200 to 400 ps. Gear with `chgtol=1e-17 trtol=1` ran 10 ns but took 5685 time points, three times as many as the 5.2 ps step and more than the 3.12 ps rerun, so it is not kept.

## Runs

All runs are `signoff sim` of the bench at one corner on the schematic, at 1062c1b before the fix and with the fix after it, pinned to two cores. A before and an after run shared the two cores, except the repeat at typical, which ran alone. CPU seconds on this machine move with its host, so `newton_iterations` is the steadier measure.

| `mmd_stream` | typical | slow_hot | fast_cold |
|---|---|---|---|
| step_retries before, after | 1, 0 | 0, 0 | 1, 1 |
| cpu_s before, after | 513.3, 241.1 (252.8 in a repeat) | 206.2, 213.4 | 303.7, 298.4 |
| newton_iterations before, after | 108734, 81601 | 71453, 71417 | 107212, 107262 |
| counts at 4.8 GHz, both | 16 15 17 16 16 16 16 16 15 18 15 16 16 16 16 17 15 | same | same |
| counts at 3, 7 and 9 GHz, both | 16 16 15 15 15, 15 15 16 16 16, 16 16 15 15 15 | the same at 3 and 7 GHz, 16 16 14 14 14 at 9 GHz | as typical |
| fmax_ok_ghz, speed_switch_miscounts, both | 9, 0 | 7, 1 | 9, 0 |
| miscounts, played_missing, both | 0, 0 | 0, 0 | 0, 0 |
| delay_ps before, after | 129.117, 131.621 | 178.67, 178.67 | 96.9959, 96.9959 |
| clk4_duty_pct before, after | 49.8468, 49.8434 | 49.4617, 49.4617 | 49.9132, 49.9131 |
| clk4_swing_pct before, after | 103.319, 102.38 | 102.644, 102.644 | 103.477, 103.477 |
| fb_high_min_periods before, after | 4.00631, 3.99961 | 4.00481, 4.00481 | 4.00844, 4.00844 |
| power_mw before, after | 0.0115234, 0.0114744 | 0.0099973, 0.00999749 | 0.0138367, 0.0138364 |
| first_fb_periods before, after | 20.9432, 20.9689 | 21.4304, 21.4304 | 20.6532, 20.6532 |
| time_points before, after | 37840, 22911 | 22808, 22808 | 37840, 37840 |

At typical the run before the fix ended at 3.12 ps, and its 5.2 ps part before the stop took 185.9 CPU-seconds. The differences there in `delay_ps`, `clk4_swing_pct`, `fb_high_min_periods` and `power_mw` come with the step, and the run after the fix gives the `clk4_duty_pct` and `clk4_swing_pct` of the 5.2 ps run at a8317b2 (Multi-modulus divider, Results) to the digits given there. At slow_hot both runs used 5.2 ps, and every printed figure is the same except `power_mw` in its sixth digit (0.0099973 against 0.00999749).

The two other divider benches share the deck procedures and changed with them:

| Bench | typical | slow_hot | fast_cold |
|---|---|---|---|
| `mmd` cpu_s before, after | 167.5, 163.7 | 154.1, 153.4 | 252.5, 247.3 |
| `mmd_steady` cpu_s before, after | 34.3, 33.7 | 30.7, 30.6 | 51.3, 47.4 |

Both give the same counts_checked, miscounts, transitions_missing, steady_missing, played_missing, step_retries and `delay_ps` before and after at every corner. At typical `first_fb_periods` went from 20.984 to 20.969 in both, because the time points of the power-up run differ. In `mmd_steady` the first fb edge comes 0.4 ps later and the first period read from `clk` is 0.08 ps longer. That edge ends the power-up count, which is not checked, and the later fb edges are the same to 0.01 ps. `mmd_steady` at fast_cold gives `fb_high_min_periods` 4.0089 against 4.0086.
