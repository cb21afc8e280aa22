# Fixed skews read the wrong static error and spur

## What failed

The first form of the `pfdcp` bench ran every seed at two fixed skews, -15 and +15 ps at the sources (-3 and +27 ps at the detector), and interpolated both the charge and the ripple to zero charge. At typical seed 6 gave -21.9 ps and a ripple of 10.0 uV. A sweep of the same seed over six skews from -33 to +42 ps put zero charge at -24.2 ps with 25 uV of ripple, 8 dB more spur.

## Cause

With mismatch the pump's source and sink currents differ. For a leading feedback edge the charge moves with the source current, and for a leading reference with the sink current, so the charge against skew bends at zero skew. In seed 6 the slopes are 19.7 and 22.2 fC/ns, against 29.5 to 30.3 fC/ns without mismatch. A straight line through points on both sides of the bend misses a zero that lies 20 ps beyond one of them. The ripple's first harmonic bends the same way, and more strongly.

## Fix

The first run stays at -15 ps at the sources. The second run is placed where the first run's charge would be zero at the gain of code 3 (30 fC/ns), and a third run is made at the secant's zero where the second run lies more than 5 ps from it. The figures come from the last two runs. Seed 6 at typical now gives -24.25 ps and 24.6 uV. The other seeds moved by up to 0.7 ps, and the worst spur at typical rose from -83.5 to -78.3 dBc.

## Runs

`pfdcp` bench at typical before and after the change, and a scratch sweep of seed 6's deck over skews of -45 to +30 ps at the sources, with and without its mismatch.
