# CPU of the model bench

## What failed

The model bench took 431.7, 415.2 and 471.1 CPU-s at typical, slow_hot and fast_cold in scratch `signoff sim` runs at 943216b, one core each, and the fault reruns it whole. The aim was a bench at least 35% cheaper at every corner with every figure it feeds moved only by amounts we can explain. The changes kept (source stepping in the pump table and the noise decks, shorter ring points where the frequency is known, and a faster tone reference in the model) cut it by 11 to 16% in runs side by side with 943216b, and the kick run, which is unchanged, is 40 to 47% of what is left. Every other change below was tried and dropped.

## What was tried

| Change | CPU effect | Figures | Kept |
|---|---|---|---|
| Source stepping alone (`gminsteps=0`) in the 16-code pump table | 59.1 to 11.9 CPU-s at typical, 68.5 to 21.4 at fast_cold | currents within 2.6e-4 of gmin stepping | yes |
| The same in the reset pulse, pump noise, vbh noise and ring noise decks | 4 to 7 CPU-s a corner | pump noise deck's current within 6e-5 | yes |
| The same in the ring points | about 1 CPU-s a point | ring frequencies 1.5e-4 to 1.8e-4 higher at slow_hot | no |
| The same in the calibration deck | 5 to 6 CPU-s a corner | `vbh_op` 60 uV lower at slow_hot | no |
| Older gmin stepping (`gminsteps=50`) in the pump table | 45.8 to 27.5 CPU-s | every point failed it and fell to source stepping | no, source stepping alone is cheaper |
| `.options klu` on a ring point | 15.35 to 15.27 CPU-s | frequency equal to 10 digits | no |
| Calibration, secant and vbh gain points stopped at 12 periods of 95% of their expected frequency | 2.58 to 2.63 ns against 3 ns, about 9 CPU-s a corner | every frequency equal to 10 digits at every corner | yes |
| The pump table as one DC sweep of a code index, each code starting from the last | 90 CPU-s, no result | the sweep stopped after its second code | no |
| 20 kicks on `outp0` instead of 24 | kick run 31.3 ns against 33.8 | `jitter_ring_ps` +3.8%, +2.3% and -12.7% | no |
| First kick at 2.5 ns, so that the kick run also gives the lock point's ring point | one ring point less, 10 CPU-s a corner net | `jitter_ring_ps` +0.8%, +3.2% and +22.1%, `h_mean_outp0` +309% at fast_cold | no |

The operating points of the ring points and the calibration and the whole kick run are therefore as before, and the ring points print the same frequencies, so the loop bench's presets and codes do not move.

## Cause

### Source stepping at slow_hot

Source stepping and gmin stepping end at different points within ngspice's Newton tolerance. Almost every node agrees within 1e-5, but at slow_hot the bias settles `vbh` about 60 uV apart, and the ring's gain on `vbh` (about -25 GHz/V) turns that into 1.6e-4 of frequency. The ring points held at a given `vbh` agree within 6e-8. The ring points must keep their frequencies within 1e-5 at every corner, because the loop bench's presets and codes come from them, so they keep gmin stepping, and so do the calibration, whose `vbh_op` sets the vbh gain points, and the kick run. At typical and fast_cold every ring point agreed within 1.7e-6.

### DC sweep of the codes

With no limiting in the kit's BSIM-CMG, Newton from the previous code's solution diverged at the second code. ngspice then fell back to gmin and source stepping on a deck whose sources (a behavioural index of the code) source stepping scales too, and neither converged.

### Kick count and start

The kick spacing is already the least that the fit allows. A kick needs two quiet edges after its settling edges and two before it, and the two after one kick serve as the two before the next, so the spacing is the settling plus two cycles (three on `outp0`, four on `vv`). One quiet edge between kicks would leave the period to the quiet stretches at the ends, where a drift of the ring would pass straight into the mean of h. The model takes 20 to 50 phase points a node, so 20 is the least on each node.

The quiet cycles of the kick run vary from cycle to cycle by about 0.1 ps at fast_cold (209.44 to 209.64 ps over the eleven edges before a kick at 2.5 ns), against about 0.03 ps at typical. A 2 fC kick at a phase where h is 0.002 rad/fC shifts the edges by about 0.13 ps, so at fast_cold the low-h phases of `outp0` are measured with a noise close to their own size. Their mean moves by a factor of four with a 1 ns later start, and `jitter_ring_ps` with it. Halving the phase points of the run at 943216b offline moves `jitter_ring_ps` by -3.5% to +9% depending on the half, so the estimate already holds an uncertainty of several percent from its sampling. A later start or fewer points would change the figure by that noise rather than by an error we can name.

## Fix

None for the operating points of the ring points and the calibration, nor for the kick run. A kick run with less noise at fast_cold (a larger kick, or more kicks averaged at each phase) would cost more CPU, not less.

## Runs

Scratch `signoff sim signoff/altone.toml model` runs at each corner, one core each: at 943216b (before), with 20 kicks on `outp0` (an uncommitted change of the kick plan with the source stepping in place), with the first kick at 2.5 ns (commit e336940), and at 943216b and 2b28023 side by side on the same cores. Each deck of the run at 943216b was run again by hand with `.options gminsteps=0` at every corner, the pump table also with `gminsteps=50`, a ring point with `.options klu`, and the pump table as a DC sweep at typical. The offline halving used the run's own kick waves and noise spectra with the model's phase point check lowered in a scratch copy.
