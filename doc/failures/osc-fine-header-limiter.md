# Fine header sized against the crossings

## What failed

The first build's fine header was a bare 20-fin pmos_slvt from vdd. Its current follows the supply, the process and the temperature against a fixed vctrl window, so Kvco at 4.8 GHz ran from -0.97 GHz/V at slow_hot to -3.38 GHz/V at fast_cold. Where it is weak the bands stop overlapping (-1.9% at the fast-and-hot crossing at 0.665 V), and where it is strong it sets the top of the range at fast_cold (7.16 GHz against the divider's 7.2 GHz).

## What we tried

We put a copy of the main header stack, at a fraction of its size, between vdd and the fine device. The copy caps the fine branch at a share of the reference current, so a larger fine device can raise the gain at the weak cases without raising the top of the range at the strong ones. Figures are band 0 at 0.15 V (top), band 15 at 0.40 V (bottom), and the overlap of bands 0 and 1, in GHz and %.

| Cap stack, fine device | slow and cold top | fast_cold top | fast and hot (0.665 V) bottom | fast and hot overlap |
|---|---|---|---|---|
| none, 20 fins (first build) | 4.86 | 7.16 | 3.71 | -1.9 |
| 2 x 160, 30 fins | 4.50 | 6.48 | 3.72 | -33 |
| 2 x 240, 45 fins | not converged | 6.83 | 3.76 | 2.5 |
| 2 x 320, 60 fins | 4.99 | 7.16 | 3.81 | 19.5 |

The small cap took the top of the range at slow and cold down with it, because the reference current is lowest there. At 2 x 320 and 60 fins the top at slow and cold reaches 4.99 GHz and the fast-and-hot bands overlap by 19.5%, while the top at fast_cold stays where it was.

## Status

Kept at 2 x 320 and 60 fins. The bottom of the range at fast and hot stays near 3.8 GHz, because the header reference still follows the resistors (see the note on the header reference at the crossings). A wider bank alone cannot bring it below 3.3 GHz without opening gaps where the fine device is weakest.

## Runs

Scratch decks of the ring, load banks, buffer and bias with the window stepped in one transient, bands 0, 1 and 15, at the three corners and the four crossings, schematic. The last row is from `benches/osc.tcl` at those cases (see the results in the oscillator notes).
