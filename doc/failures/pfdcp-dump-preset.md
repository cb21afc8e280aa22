# Detector-and-pump runs not settled with the two-stage amplifier

## What failed

With the two-stage amplifier of the gain calibration, the `pfdcp` bench stopped at typical: "the zero-charge skew moves -9.06 ps between the last two cycles, so the runs have not settled". Seed 6 run by hand for eight reference cycles at a fixed skew gave a net charge a cycle of 0.194, 0.058, -0.041, -0.111, -0.160, -0.195, -0.220 and -0.238 fC, a settling with about three reference periods of time constant towards -0.28 fC, which is 9 ps of skew at 30 uA.

## Cause

The decks preset `dump` to the lock voltage with the filter. The operating point then holds `dump` there while the amplifier's own balance wants it a few mV away, so its inner nodes start off their balance. At time zero `dump` jumps to 277 mV and the amplifier's first stage pulls it back to vctrl over about 10 ns. The pump's idle current flows into `dump`, so the charge steered to the filter follows the drift.

## Fix

`dump` is left to the operating point, and only the filter's nodes are preset. The same run then gives -0.289, -0.286, -0.284, -0.283, -0.283, -0.284, -0.284 and -0.284 fC, settled from the first cycle within 0.006 fC (0.2 ps).

## Runs

`seed6_second.sp` of the typical `pfdcp` run, extended to 30 ns and run by hand with signoff's `.spiceinit`, with and without `v(dump)` in its `.ic` line.
