# CI time

CI must finish on a 2-core machine within its 120 minutes, so every bench prints its CPU seconds and keeps a line of the budget in the architecture document (section Budgets). `.ci/run` prints the CPU of every bench run, the sum of each bench over its corners and of each fault, and the total.

Every bench starts ngspice through one runner (`benches/runner.tcl`). signoff gives each command bench one core, and the runner then runs that bench's decks one after another, so the only parallel work is that of the benches and corners that signoff runs side by side. The runner prints a line as each deck starts and ends, with its simulated time and CPU seconds, and retries a deck that stops on a tiny time step with the next step of its list.

## Clean-clone runs on two cores

Every run is `.ci/run` on a fresh clone with an empty HOME and a copy of the shared folder beside it, pinned to two cores (`taskset -c 0,1`) on the 8-core development machine. The runs of later builds are in the sections below, the last at 69a6097 (93.1 minutes, 164.8 CPU-minutes).

| Run | Commit | Other work on the machine | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| first | f21f3d1 | scratch ngspice runs on the other six cores for most of the run | 99.7 minutes | 182.5 CPU-minutes | SIGNOFF OPEN, rc 0, 35 of 40 spec items, 3 of 3 faults caught |
| second | a36b0b8 (the same benches, later notes only) | none | had not finished after 90 minutes, when it was left running: osc, pfdcp, model, loop, logic, reset, mmd and mmd_steady had ended at every corner, mmd_stream at typical, with mmd_stream at slow_hot and fast_cold, pump, osc_fastest and the three faults still to run | | not reached |

Every figure that the second run printed equals the first run's. Its CPU seconds for the same decks were up to 1.5 times higher with nothing else on the machine (osc at typical 147.6 s against 96.6, pfdcp 196.3 against 124.6, the loop 114.7 CPU-minutes over its three corners against 105.6), while the logic bench took the same 156.3 s. CPU seconds on this machine therefore move with its host by as much as half, and the two-core wall time with them.

CPU by bench in the first run, in CPU-seconds at each corner and in CPU-minutes over the corners, against the line of the budget:

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes | Line |
|---|---|---|---|---|---|---|
| `loop` | 1935 | 2106 | 2295 | | 105.6 | 60 |
| `mmd`, `mmd_steady`, `mmd_stream` | 698 | 384 | 615 | | 28.3 | 26 |
| fault `mmd_free_running_cell` (`mmd_steady`) | 31.0 | 20.8 | 47.3 | | 1.7 | 2 |
| `model` | 297 | 243 | 279 | | 13.7 | 12 |
| fault `pump_segment_wrong_bit` (`model`) | 254 | 211 | 317 | | 13.0 | 12 |
| `osc`, `osc_fastest` | 96.6 | 93.6 | 105.9 | 114.1 at fast and hot, 8.2 at slow and cold | 6.9 | 12 |
| `pfdcp` | 124.6 | 119.5 | 138.6 | | 6.4 | 11 |
| `pump` | 37.3 | 29.9 | 33.6 | | 1.7 | 3 |
| `logic`, `reset`, fault `lock_window_cleared` | 156.4 | | | 162.2 for the fault | 5.3 | 5 |
| `dcc`, `flow` | | | | not built | | 10, 12 |

The oscillator, detector-and-pump, pump and divider fault benches are within their lines. The divider benches are 9% over theirs, mostly because `mmd_stream` at typical stopped at its 5.2 ps step and ran again at 3.12 ps (481 s). The runs at a8317b2, before each p pin got its kit INVx1 driver, ran it at 5.2 ps in 191 s. With the drivers' inputs following the register flip-flop's edge, a later scratch run at typical went through at 5.2 ps in 241.1 s (failure note on the stream bench's p driver edges). The model bench and its fault are 14% and 8% over, the logic benches 6%, and the loop bench 76%.

## The loop bench

The loop bench spent its CPU as follows in the first run (CPU-seconds):

| Part | typical | slow_hot | fast_cold |
|---|---|---|---|
| presets (ring points, calibration, pump current) | 51 | 54 | 101 |
| 9 ns oscillator points at the lock voltage | 69 | 69 | 244 (two points) |
| settling run, 5 ps step | 765 (579.5 ns) | 967 (698.7 ns) | 831 (562.1 ns) |
| transistor pair, 2 ps step, two runs of 34.3 ns | 1049 | 1017 | 1119 |

The transistor pair alone takes 53 CPU-minutes over the three corners and the settling runs 43, so the line of 60 is out of reach while the whole transistor loop holds a 2 ps step and the settling run a 5 ps step. Both steps were tried larger (the failure notes on the loop time step and on the larger loop step):

- The settling run now lasts as long as the model's response needs to settle within 0.5 ps, plus 40 cycles, with no fixed floor. This took it from 701 ns to 579.5 and 562.1 ns at typical and fast_cold. At slow_hot the model needs 564 ns, so the run stays at 699 ns.
- The detector without its always-on pass gates and `.options chgtol=1e-16 trtol=2` ran the settling run at 15 ps at every corner within 0.5 ps of a 1 ps run, and the old detector did as well. At the shorter run length the 15 ps step saved 7 to 18% at two corners and nothing at fast_cold, and it cut the lock count at typical from 52 to 40, so it is not kept.
- The whole-loop decks at 3 and 4 ps run only with those options, and then cost as much as at 2 ps or more (933 s for one fast_cold run at 4 ps against about 486 s at 2 ps). Looser Newton tolerances cut the pair's CPU by 23% but moved the oscillator's edges by 0.35 ps a cycle.

The pair's CPU follows from about 830 BSIM-CMG devices at about 15 CPU-seconds a simulated ns, and the settling run's from about 300 devices at about 1.3 CPU-seconds a ns. Neither count can fall without taking blocks out of the runs that the specification asks for. The loop's line therefore stays unmet and stands in `ci_cpu_budget` in `signoff/pending`.

## Runs of the matched bias and coarse step build

Two clean-clone runs of `.ci/run` at d6d3907 were started side by side, one pinned to cores 0 and 1 and one to cores 2 to 7, each with an empty HOME and the shared folder beside it. Both were stopped unfinished, the two-core run after 107 minutes. The two-core run had then ended osc, pfdcp, loop, model, logic, reset, mmd, mmd_steady and mmd_stream at slow_hot (189.0 CPU-minutes), with mmd_stream at two corners, pump, osc_steps, osc_fastest and the three faults still to run, so it would have run well past 120 minutes. Both runs printed the same figures for every bench that ended in both.

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes | Line |
|---|---|---|---|---|---|---|
| `loop` | 2490.5 | 2581.7 | 2425.2 | | 125.0 | 60 |
| `model` | 375.6 | 379.8 | 396.6 | | 19.2 | 12 |
| `osc` | 259.5 | 240.5 | 302.6 | | 13.4 | 12 |
| `osc_steps` (six-core run) | | | | 739.4 at fast and hot | 12.3 | none |
| `osc_fastest` (six-core run) | | | | 8.6 at slow and cold | 0.1 | with osc |
| `pfdcp` | 282.2 | 247.7 | 260.5 | | 13.2 | 11 |
| `mmd`, `mmd_steady`, `mmd_stream` (six-core run) | 722 | 388 | 577 | | 28.1 | 26 |
| `pump` (six-core run) | 42.4 | 32.7 | 42.9 | | 2.0 | 3 |
| `logic`, `reset` | 185.1 | | | | 3.1 | 5 with the fault |

The loop's settling runs took 1036, 1316 and 1029 CPU-seconds against 765, 967 and 831 in the run at f21f3d1, and its transistor pairs 1115, 1061 and 1144 against 1049, 1017 and 1119. The same pfdcp ring deck ran 9% slower on this host than earlier the same day, which accounts for part of it. Runs of both builds on this host at the same time later showed no change in time points or Newton iterations a point. The benches of 8281d9e then took 1.5 times their CPU of the f21f3d1 run, and the rest follows from the added decks and transistors (failure note "CPU of the matched bias and coarse step build"). The loop also missed `loop_drift` at slow_hot and `lock_corners` at fast_cold (failure note on the loop drift and lock count after the matched bias), so the build did not land.

## Run with the mended loop decks

The clean-clone `.ci/run` at d9cb287 (the matched bias and coarse step build with the loop decks' detector started clear and the divider drivers' edges mended) ran pinned to cores 0 and 1, with an empty HOME and the shared folder beside it. It ended SIGNOFF OPEN with rc 0, 42 of 47 spec items met, the three faults caught and 481 unit tests passed. Its only misses were the pending rows `duty_trimmed`, `lock_corners` (9 locked cycles at fast_cold) and the three flow rows. It took 133.0 minutes of wall time and 228.0 CPU-minutes, so it is over the 2-core machine's 120 minutes, and the build did not land. Other scratch runs used four to six of the other cores for most of the run.

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes | Line |
|---|---|---|---|---|---|---|
| `loop` | 2426.4 | 2592.3 | 2147.2 | | 119.4 | 60 |
| `model` | 295.2 | 264.0 | 354.5 | | 15.2 | 12 |
| fault `pump_segment_wrong_bit` (`model`) | 387.2 | 363.0 | 379.0 | | 18.8 | 12 |
| `osc`, `osc_fastest`, `osc_steps` | 269.8 | 252.9 | 299.5 | 8.6 at slow and cold, 674.3 at fast and hot | 25.1 | 12 |
| `pfdcp` | 284.8 | 285.5 | 319.8 | | 14.8 | 11 |
| `mmd`, `mmd_steady`, `mmd_stream` | 455.2 | 396.0 | 586.1 | | 24.0 | 26 |
| fault `mmd_free_running_cell` (`mmd_steady`) | 31.9 | 31.7 | 49.1 | | 1.9 | 2 |
| `pump` | 31.8 | 28.5 | 38.0 | | 1.6 | 3 |
| `logic`, `reset`, fault `lock_window_cleared` | 196.4 | | | 231.8 for the fault | 7.1 | 5 |

`mmd_stream` ran through at its 5.2 ps step at typical (255.4 s against 528.8 at d6d3907). The loop's settling runs and pairs cost about what they cost at d6d3907, and the benches of 8281d9e take about 1.5 times their CPU of the f21f3d1 run on this host (failure note "CPU of the matched bias and coarse step build"), so the 99.7 minutes of that run do not carry over to this host. The loop alone is 52% of the total, its settling runs 50.8 and its transistor pairs 53.9 CPU-minutes over the three corners, so the 2-core time cannot come within 100 minutes by trimming the other benches.

The later commits (band search at the corner's vmid and the calibration's second Newton step, 3f390eb) cut the loop's settling run at fast_cold from 599.4 to 418.1 ns. Scratch runs of the loop bench at that commit took 2208.7, 2330.1 and 1984.0 CPU-s, one core each beside other runs, which is not a clean-clone figure.

A clean-clone `.ci/run` at 5a30d01, which holds those commits, ran on all eight cores with an empty HOME and the shared folder beside it, and nothing else on the machine. It ended SIGNOFF OPEN with rc 0, 43 of 47 spec items met (only `duty_trimmed` and the three flow rows open, so `lock_corners` is met with 62, 76 and 32 locked cycles), the three faults caught and 482 unit tests passed, in 66.3 minutes of wall time and 237.4 CPU-minutes (loop 124.5, model 19.0 and its fault 20.3, osc with osc_steps 25.3, pfdcp 14.4, divider benches 23.0). No two-core run has been made at this commit, and at 237.4 CPU-minutes one would take well over 120 minutes on this host.

## One transistor run in the loop bench

From 2137cd9 the loop bench runs one ten-cycle transistor run with a +50 ps step, where it ran a pair with +50 and -50 ps steps before, and from 6cfe840 its model takes the preset's drift as measured on the whole oscillator at the preset voltage (the Closed loop note, section Transistor run, and the design review, cases P1 to P6). The dropped -50 ps runs had cost 30.3 CPU-minutes over the three corners in the clean-clone run at 5a30d01. The measured preset costs one more 9 ns whole-oscillator run at slow_hot, where the first point had been enough, and one more at fast_cold, where the secant now runs to a third point (about 75 to 100 CPU-s each in scratch runs). Scratch `signoff sim` runs of the loop bench at 2137cd9, one core each beside five other scratch runs, spent 587.4, 546.6 and 610.4 CPU-s on the transistor run at typical, slow_hot and fast_cold and 2128.9, 2285.9 and 1819.0 CPU-s on the whole bench (103.9 CPU-minutes), of which the settling runs took 55.7, so the loop is still over its line of 60.

## Oscillator benches

The oscillator sweeps now run band 15 of each coarse step first, size the other bands' segments to its measured period and, where its operating point needed source stepping, start the other bands' operating points with source stepping (the oscillator notes, section Testbench, and the failure note on the oscillator sweep CPU). Runs of the bench at 943216b and at 50ca504 side by side, one on each of two cores, took 193.8 and 173.2 CPU-seconds at typical, 178.9 and 172.9 at slow_hot and 256.2 and 246.1 at fast_cold, so `osc` went from 628.9 to 592.2 s over its corners. `osc_steps` at the fast-and-hot crossing went from 846.8 to 564.3 s in runs on one core each. Both are scratch `signoff sim` runs with other work on the remaining cores, where the same deck can take half as long again from one run to the next, so clean-clone figures will differ. With `osc_fastest` the oscillator benches come to about 19.4 CPU-minutes against 24.7. `osc_steps` has no line of its own and is still the larger part, because each of its 64 decks needs 0.95 and 0.5 ns of settling at a 2 ps step, and shorter settling or a larger step moves the slow or the fast bands by 0.1% or more.

## The model bench

The model bench was made cheaper at 2b28023 without moving its figures by more than 1e-4 (design note "Model bench", section CPU time). In scratch `signoff sim` runs of 943216b and 2b28023 side by side on the same cores it took 317.9, 294.7 and 362.4 CPU-s before and 266.0, 263.1 and 303.4 after at typical, slow_hot and fast_cold, 16%, 11% and 16% less. Over the three corners that is 13.9 CPU-minutes against 16.3, still over the bench's line of 12 in the architecture's budget. The pump table's source stepping gives most of it. The kick run, unchanged, is 40 to 47% of what is left, so the aim of 35% was not reached (failure note "CPU of the model bench"). The fault reruns the bench and gains the same.

## Run at 69a6097

The clean-clone `.ci/run` at 69a6097 (the matched bias and coarse step build with the single transistor run, the measured preset, the cheaper model and oscillator benches and the unit tests on two workers) ran pinned to cores 0 and 1, with an empty HOME and the shared folder beside it, and no other simulation on the machine. It ended SIGNOFF OPEN with rc 0, 43 of 47 spec items met (only `duty_trimmed` and the three flow rows open), the three faults caught and 503 unit tests passed. It took 93.1 minutes of wall time (unit tests 4.1, spec 76.6, faults 11.6) and 164.8 CPU-minutes.

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes | Line |
|---|---|---|---|---|---|---|
| `loop` | 1746.0 | 1920.0 | 1401.7 | | 84.5 | 60 |
| `model` | 243.4 | 273.7 | 211.5 | | 12.1 | 12 |
| fault `pump_segment_wrong_bit` (`model`) | 217.7 | 238.1 | 207.7 | | 11.1 | 12 |
| `osc`, `osc_fastest`, `osc_steps` | 220.2 | 208.5 | 250.0 | 9.4 at slow and cold, 384.2 at fast and hot | 17.9 | 12 |
| `pfdcp` | 256.3 | 233.9 | 301.0 | | 13.2 | 11 |
| `mmd`, `mmd_steady`, `mmd_stream` | 319.0 | 301.9 | 438.6 | | 17.7 | 26 |
| fault `mmd_free_running_cell` (`mmd_steady`) | 29.8 | 24.6 | 44.7 | | 1.7 | 2 |
| `pump` | 31.0 | 19.3 | 25.7 | | 1.3 | 3 |
| `logic`, `reset`, fault `lock_window_cleared` | 144.7 | | | 183.4 for the fault | 5.5 | 5 |

The loop's settling runs took 871.6, 1062.3 and 548.1 CPU-s, its transistor runs 485.4, 509.8 and 438.9 and its whole-oscillator points 268.8, 238.5 and 305.7. Decks of the same size took up to a quarter less CPU than in the earlier runs of this build (the settling run at typical 871.6 CPU-s for 578.6 ns against 1036 for 579.5 ns at d6d3907, the logic bench 144.6 against 196.4 at d9cb287), so part of the fall from 228.0 CPU-minutes is the host. The run is within the 2-core machine's 120 minutes, but not within the 85 minutes that would leave the plan's room for the corrector and the flow, and the loop, the oscillator benches, `pfdcp` and the logic benches are over their lines (`ci_cpu_budget` in `signoff/pending`).


## Run at e0612ea

The clean-clone `.ci/run` at e0612ea (69a6097 with the transistor deck renamed `step_run` and later notes) ran pinned to cores 0 and 1 with an empty HOME, the shared folder beside it and no other simulation on the machine. Its unit tests passed (503 in 3.5 minutes) and its spec step met 43 of 47 items in 80.8 minutes, printing the same loop figures as the run at 69a6097 at every corner. The loop bench took 1571.5, 1809.8 and 1635.7 CPU-s at typical, slow_hot and fast_cold (83.6 CPU-minutes), `model` 14.8, `osc` 9.8 with `osc_steps` 9.5, `pfdcp` 10.7, the divider benches 23.2, `pump` 2.0 and `logic` 3.1 CPU-minutes. The three faults were caught in 14.8 minutes. The run ended SIGNOFF OPEN with rc 0 in 99.7 minutes of wall time and 176.7 CPU-minutes, within 100 minutes but not within the 85 of the plan, and with the loop, the oscillator benches and `model` over their lines (`ci_cpu_budget` in `signoff/pending`). The same decks took up to 12% more CPU than in the run at 69a6097, which is the host.

## Run at d691be9

The clean-clone `.ci/run` at d691be9 (coarse step 00 lowered, the bench `osc_slowest` added) ran pinned to cores 0 and 1 with an empty HOME, the shared folder beside it and no other simulation on the machine. Its unit tests passed (637 in 1.5 minutes), its spec step met 48 of 51 items in 36.3 minutes (only the three flow rows open), and the three faults were caught in 1.7 minutes. The run ended SIGNOFF OPEN with rc 0 in 39.8 minutes of wall time and 72.9 CPU-minutes.

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes |
|---|---|---|---|---|---|
| `loop` | 674.6 | 753.7 | 644.9 | | 34.6 |
| `model` | 157.9 | 112.6 | 124.7 | | 6.6 |
| `osc`, `osc_fastest`, `osc_steps`, `osc_slowest` | 89.3 | 80.1 | 97.6 | 3.2 at slow and cold, 200.3 at fast and hot at 0.665 V, 2.7 at fast and hot at 0.735 V, 2.4 with slow transistors and R and C at 0.8 | 7.9 |
| `pfdcp` | 103.8 | 87.2 | 115.2 | | 5.1 |
| `dcc` | 114.4 | 111.1 | 120.9 | | 5.8 |
| `mmd`, `mmd_steady`, `mmd_stream` | 153.8 | 138.0 | 208.9 | | 8.3 |
| `pump` | 15.7 | 12.7 | 16.5 | | 0.7 |
| `logic`, `reset` | 66.7 | | | | 1.1 |
| faults (`lock_window_cleared`, `mmd_free_running_cell`, `pump_segment_wrong_bit`) | | | | 77.8, 37.1 and 52.3 over their corners | 2.8 |

The same decks took about 2.4 times less CPU than in the run at 69a6097 (the loop 34.6 against 84.5 CPU-minutes, `osc` at typical 89.3 against 220.2 CPU-seconds), which is the host, so the two runs' minutes are not comparable. `osc_slowest` adds 5.1 CPU-seconds over its two cases. The reference deck of the budget is not timed by `.ci/run`, so no figure here is in its units.

## Run at 8c4828a

The clean-clone `.ci/run` at 8c4828a (the run at d691be9's benches and blocks, with notes and comments changed since) ran pinned to cores 0 and 1 with an empty HOME, the shared folder beside it and no other simulation on the machine. Its unit tests passed (637 in 1.5 minutes), its spec step met 48 of 51 items in 43.6 minutes (only the three flow rows open, bias_start 0 at the three corners), and the three faults were caught in 2.0 minutes. The run ended SIGNOFF OPEN with rc 0 in 47.4 minutes of wall time and 87.8 CPU-minutes.

| Bench | typical | slow_hot | fast_cold | other | CPU-minutes |
|---|---|---|---|---|---|
| `loop` | 847.3 | 1002.1 | 751.1 | | 43.3 |
| `model` | 142.8 | 147.3 | 157.4 | | 7.5 |
| `osc`, `osc_fastest`, `osc_steps`, `osc_slowest` | 113.0 | 99.2 | 103.8 | 3.6 at slow and cold, 257.6 at fast and hot at 0.665 V, 2.7 at fast and hot at 0.735 V, 2.7 with slow transistors and R and C at 0.8 | 9.8 |
| `pfdcp` | 116.4 | 99.2 | 121.3 | | 5.6 |
| `dcc` | 131.3 | 138.7 | 156.9 | | 7.1 |
| `mmd`, `mmd_steady`, `mmd_stream` | 168.6 | 151.5 | 239.8 | | 9.3 |
| `pump` | 18.3 | 15.9 | 17.5 | | 0.9 |
| `logic`, `reset` | 68.3 | | | | 1.1 |
| faults (`lock_window_cleared`, `mmd_free_running_cell`, `pump_segment_wrong_bit`) | | | | 90.9, 43.4 and 62.1 over their corners | 3.3 |

The benches and blocks are those of the run at d691be9, and the same decks took 1.20 times its CPU (the loop 43.3 against 34.6 CPU-minutes), which is the host.
