# CPU of the matched bias and coarse step build

## What failed

The clean-clone runs at d6d3907 took 282.2 CPU-s for `pfdcp` and 259.5 for `osc` at typical, against 124.6 and 96.6 in the run at f21f3d1 before the matched bias, the degenerated pump mirrors and the coarse header step. The loop's settling run took 1036 CPU-s for 579.5 ns against 765, at the same 5 ps step and the same number of time points, which is 35% more a time point.

## Cause

No node of the new bias, pump or header limits the time step or adds Newton iterations in a transient. Every deck below took the same time points and the same Newton iterations a point on both builds, within 6%. About 85 to 90% of a transient's CPU is the load of the BSIM-CMG instances, at about 10 us an instance and iteration on this machine, so a deck's CPU follows its transistor count. The growth comes from three sources:

- The host. The benches of 8281d9e, whose blocks and benches are those of f21f3d1, now take 183.8 CPU-s (`pfdcp`) and 149.8 (`osc`) at typical, 1.48 and 1.55 times the figures of the f21f3d1 run. The first 30 ns of that build's settling run take 1.74 CPU-s a ns against 1.32 in the f21f3d1 run. The 9% found on one ring deck on the same day of the d6d3907 run understates the effect.
- More decks. `pfdcp` now runs three more ring points for the calibration counts and the calibration deck. `osc` now runs the end bands of the other three coarse steps (six decks, 52 CPU-s).
- More transistors in each deck. A seed or settling deck grew from 299 to 326 transistors (+9%), and a ring point from 172 to 214 (+24%) and an oscillator sweep deck from 156 to 194 (+24%).

The operating point adds a smaller share. Every ring point of `pfdcp` on both builds needs dynamic gmin stepping, and it takes 720 to 1880 iterations (1.5 to 4.7 CPU-s) with the new bias against about 480 (0.7 to 1.0 CPU-s) before. The new bias alone takes 625 iterations against 252 for the old one.

Same deck on both builds, scratch runs at typical, one core each (schematic):

| Deck | Time points | Newton iterations | CPU-s | Transistors |
|---|---|---|---|---|
| `pfdcp` seed 1, first run | 776 / 775 | 2482 / 2495 | 8.07 / 8.62 | 299 / 326 |
| `pfdcp` seed 4, first run | 766 / 766 | 2461 / 2472 | 8.06 / 8.41 | 299 / 326 |
| `pfdcp` seed 8, first run | 790 / 788 | 2533 / 2530 | 7.76 / 8.77 | 299 / 326 |
| `pfdcp` ring point 1, 2.6 ns | 1309 / 1309 | 4402 / 4388 | 8.84 / 12.34 | 172 / 214 |
| `pfdcp` ring point 2, 1.7 ns | 880 / 861 | 2988 / 2927 | 6.45 / 9.08 | 172 / 214 |
| `osc` band 0 sweep | 1149 / 1149 | 3894 / 3914 | 8.79 / 9.35 | 156 / 194 |
| settling run, first 30 ns | 6112 / 6112 | 14077 / 14086 | 52.2 / 55.1 | 299 / 326 |

The seed decks of the two builds run different pump codes and lock voltages, so their time points differ slightly (seed 1's second run took 762 and 806 points).

The old bias, the old pump and the old header were each put alone into the new settling deck (30 ns). The time points stayed at 6112 and the iterations at 14077 to 14087 in every case, and the CPU followed the transistor count within the spread of about 10% between repeated runs. At 2.3 iterations a point the blocks cost, a time point:

| Block in the settling run | Transistors, 8281d9e / 1062c1b | ms a time point |
|---|---|---|
| `bias` | 41 / 59 | 0.97 / 1.40 |
| `cp` | 104 / 89 | 2.47 / 2.11 |
| ring header with its step controls | 5 / 29 | 0.12 / 0.69 |
| `pfd`, `cp_amp` and kit cells | 149 / 149 | 3.53 / 3.53 |

Whole benches on one core each at the same time (`pfdcp`) or one after the other on the same core (`osc`), CPU-s at typical:

| Part | 8281d9e | 1062c1b |
|---|---|---|
| `pfdcp` ring points | 31.4 (5 decks) | 75.2 (8 decks) |
| `pfdcp` calibration deck | | 6.3 |
| `pfdcp` nominal deck | 1.7 | 3.6 |
| `pfdcp` seed decks | 150.4 | 161.5 |
| `pfdcp` in all | 183.8 | 247.0 |
| `osc` band sweeps, vmid points and start | 149.8 (19 decks) | 166.7 (19 decks) |
| `osc` other coarse steps | | 51.7 (6 decks) |
| `osc` in all | 149.8 | 218.4 |

## Fix

None in the circuits. The added transistors are the stacks and degenerated mirrors that set the matching of the pump reference and the header (failure note "Bias and pump on degenerated mirrors") and the segments and gate buses of the coarse step, and none of them can go without weakening its block. The benches at 1062c1b printed the figures of the d6d3907 run (spur -84.57 dBc, static phase error -10.809 ps, osc_low 3.2857 GHz at typical, schematic). The CPU lines stay unmet under `ci_cpu_budget` in `signoff/pending`.

A starting guess for the ring points of `pfdcp`, as the seed decks already have, would save part of each operating point. In a scratch copy of ring point 5 with the bias voltages of ring point 2 as `.nodeset`, the operating point took 638 iterations against 1883, still through gmin stepping, which saved about 3 CPU-s on that deck, about 1% of the bench. The guess has not been tried at fast_cold, where the ring points' operating point is the hard one, so the bench is unchanged. `.options klu` alone took ring point 2 to 230 iterations but ring point 5 to 2489 through source stepping.

## Runs

`signoff sim signoff/altone.toml pfdcp --corner typical` at 8281d9e and at 1062c1b, twice, and `osc` at typical at both commits, one core each. Scratch copies of the `pfdcp` seed and ring decks, the `osc` band 0 sweep deck and the loop's settling deck cut to 30 ns, with `rusage all` after the run, each with the bias, pump and header of either build. Operating points of ring points 2 and 5 with either build's bias and ring, and of each bias alone.
