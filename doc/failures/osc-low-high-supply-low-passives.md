# Bottom of the range at fast and hot at 0.735 V and with low passives

## What failed

Mission N = 11 needs 3.3 GHz inside the control window. At two crossings no band of any coarse step reached it:

- fast transistors at 125 C and 0.735 V with R and C at 0.8: band 15 at hr = 00 ran at 3.330 GHz at 0.40 V;
- slow transistors at 125 C and 0.665 V with R and C at 0.8: the same point ran at 3.393 GHz.

The project's benches had run fast and hot only at 0.665 V, where step 00 reached 3.190 GHz. The crossing with slow transistors and R and C at 0.8 had been run through every step only on the ring before the bias was rebuilt for matching, when it reached 3.230 GHz.

## Cause

The bottom of the range is band 15 of step 00 at the upper edge of the window, where the fine device should carry little current. The window is fixed in volts, so at 0.735 V the fine device has 70 mV more gate drive at vctrl = 0.40 V than at 0.665 V. These FinFETs also run faster hot, and R at 0.8 raises the main header current through the constant-gm reference. With slow transistors the same rise of the header current was enough on its own.

## What we tried

Lowest frequency over every band and step (`osc_steps`), and the least band overlap of steps 00 and 01, with the fixed part of the main header at three sizes. The nominal and top steps keep their fins in every build.

| Fixed main header (each device of the stack) | fast, 125 C, 0.735 V | slow, R and C at 0.8 | fast, 125 C, 0.665 V | steps 00 and 01 overlap, slow with R and C at 0.8 |
|---|---|---|---|---|
| 420 fins, 0.70 of nominal (as built before) | 3.330 GHz | 3.393 GHz | 3.190 GHz | 5.1%, -0.3% |
| 360 fins, 0.60 | 3.106 GHz | 3.197 GHz | 2.960 GHz | 25.6%, 18.6% |
| 330 fins, 0.55 | 2.987 GHz | 3.085 GHz | 2.836 GHz | 34.4%, 27.0% |

At 360 fins the margins are 5.9% and 3.1%. The ring's frequency moves by 0.6 to 0.7 of a relative change in header current (the ratios of adjacent steps), and the header current's sigma over the `pump` bench's 20 seeds is 2.2% at fast_cold and 0.46% at slow_hot. A part three sigma fast would then run up to 4.6% and 1.0% faster, which leaves about 1% at the fast-based crossing. The seeds were run at the corners, not at the crossings. At 330 fins the margins are 9.5% and 6.5%.

The fine device and limiter stay as they were, so step 00 keeps the whole fixed fine branch under a smaller main header. Its bands widen, which raised the least overlap of step 00 at every case run.

## Status

Kept at 330 fins, with segment 1 at 270 fins so that hr = 10 still has 600. Its pass grew from 12 to 15 fins for the larger gate bus. The two crossings are now project rows on the bench `osc_slowest`, which runs band 15 at hr = 00 and 0.40 V alone.

## Runs

`signoff sim signoff/altone.toml osc_steps --corner fast_cold --at temp=125 --at vdd=0.735`, `--corner slow_hot --at rscale=0.8 --at cscale=0.8` and `--corner fast_cold --at temp=125 --at vdd=0.665`, scratch runs on two cores each, schematic. The first row is the ring at 83f962f, the others the ring with the fixed part changed (segment 1's pass at 14 fins in the second row).
