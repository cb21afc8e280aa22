# Header current spread above 3% at fast_cold

## What failed

Over the `pump` bench's 20 seeds the ring's main header current has a sigma of 3.21% at fast_cold, against at most 3%. It is 1.43% at typical and 0.59% at slow_hot.

## Cause

At -40 C every weakly and moderately inverted device has a higher gm/I, so the same threshold spread moves the current further. The header current passes the core pair, the core's PMOS mirror, the nnref mirror and npref, and none of them dominates: in scratch seed runs of the bias alone at fast_cold, doubling any one group's area took the sigma down by 0.1 to 1.1 points only.

## Attempts

- Stacks of 8 at the first build's densities (core 8 x 16, mirror 8 x 32, npref 4 x 32, nnref 8 x 63): 5.57% at fast_cold, 2.52% at typical.
- Every group's area four times that (the present sizes, nnref 16 x 126 before its trim): 3.14% at fast_cold. The trim to 124 fins, which keeps the ring current, gives the 3.21% above.
- A core ratio of 8 with 11.4 k instead of 4 with 7.6 k, to raise I R: 3.19%, and the ring current moved by -5% to -9% at the corners, so the vbh law was lost.
- A 24 x 96 core mirror, or a 12 x 96 npref: no operating point at fast_cold from nothing with either gmin stepping, so neither was measured.

## Fix

Not made. Raising the core's I R while the ring keeps its present vbh law needs the ring's header current law to change with it, which belongs with the ring. Otherwise each group needs roughly twice its present area again.

## Runs

`signoff sim signoff/altone.toml pump` at fast_cold (commit c68f77b), and scratch seed runs of the bias alone through the bench's own procedures at fast_cold.
