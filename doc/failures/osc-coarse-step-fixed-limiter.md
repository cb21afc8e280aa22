# Coarse header step with a fixed limiter

## What failed

The first build of the coarse step split only the main header (420 fins fixed, 90 and 180 fins switched) and left the fine branch's 2 x 320-fin limiter on vbh. At the fast-and-hot crossing at 0.665 V the bands of step 11 no longer overlapped.

| Step (hr) | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| least band overlap (%) | 49.0 | 35.9 | 19.5 | -0.13 |
| lowest frequency (GHz) | 3.252 | 3.552 | 3.813 | 4.043 |

## Cause

Where the fine device is strong the limiter sets the band span at 0.15 V. With the limiter fixed, the span stayed while the step between bands grew with the main current, so the overlap fell by about 20 points a step. The low steps gained overlap for the same reason, and the ratio between adjacent steps was larger at 0.40 V than at 0.15 V.

## Fix

The limiter is split in the same shares (224 fins fixed, 48 and 96 fins switched) on the same gate buses, so every step is close to a scaled copy of the nominal one.

## Runs

`signoff sim signoff/altone.toml osc_steps --corner fast_cold --at temp=125 --at vdd=0.665` at commit 7a7b0d7, schematic, 577.6 CPU-seconds. The rows at the three corners were met in that build (bench `osc`, same commit).
