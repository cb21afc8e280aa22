# Band overlap of the top coarse step at the fast-and-hot crossing

## What failed

At the fast-and-hot crossing at 0.665 V the nominal step keeps 19.5% between bands 0 and 1, but the step with the most header current (hr = 11) lost most of it. The worst pair is bands 0 and 1 in every step.

## Cause

At 0.665 V the fine device works with little headroom. More main current raises vv, so the fine device's drain-source voltage and its current fall, and the band spans of the upper steps shrink while the step between bands grows with frequency.

## What we tried

Overlap of bands 0 and 1 in each step at the crossing, in %:

| Build | hr = 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| main header split (420, 90, 180 fins), limiter fixed at 2 x 320, fine device 60 fins | 49.0 | 35.9 | 19.5 | -0.13 |
| limiter split in the same shares (224, 48, 96 fins) | 38.5 | 30.2 | 19.8 | 6.2 |
| fine device split too (42, 9, 18 fins), each segment under its limiter segment | | | | 8.7 |
| segment 0 with a larger fine share (30 fins under 2 x 80 limiter fins) | | | | 12.4 |

A fixed limiter gave the low steps a larger fine share, but held the spans of the upper steps at 0.15 V. Splitting the limiter and then the fine device in proportion kept each step closer to a scaled copy, which was still not enough because the fine device loses headroom as vv rises. Segment 0 switches on only in steps 01 and 11, so a larger fine share there widens step 11 without moving the nominal step.

## Status

Kept with the last build (see the oscillator notes for the results over every band and step).

## Runs

Rows 1 and 2: `signoff sim signoff/altone.toml osc_steps --corner fast_cold --at temp=125 --at vdd=0.665` at commits 7a7b0d7 (577.6 CPU-seconds) and a773297 (stopped after 53 of 64 decks, the pairs given were all complete), schematic. Rows 3 and 4: the step 11 decks of bands 0 and 1 from that bench, run by hand with the changed ring, schematic.
