# Start devices lost to the stage 0 inverters

## What failed

In the first full ring with quarter-strength stacked keepers, bands 0 and 3 did not oscillate at typical. After `start` was released, both sides of stage 0 sat near 21 mV and stages 1 and 3 near 345 mV, which is the common-mode latch.

## Cause

The start pull-up was a 48-fin PMOS from vv with its gate on a local inverted `start`. Its gate drive is only vv (about 0.44 V), and it lost to the 160-fin stacked pull-down of the stage 0 inverter, so `start` never forced outn0 high. The ring was held in the latch instead of in the start state.

## Fix

Both start devices are now 96-fin NMOS with `start` on their gates. `nstart_dn` pulls outp0 to vss and `nstart_up` connects outn0 to vv. With a full-supply gate each has about twice the drive of the inverter it overrides. Two NMOS devices that stay off load the other side of stage 0 the same way, and the local inverter is gone.

## Runs

Scratch ring deck at typical, bands 0, 3 and 15, vctrl 0.15, 0.275 and 0.40 V. Before the fix, bands 0 and 3 gave no clock edges. After it, all nine points oscillate, and `benches/osc.tcl` runs all 48 points at each corner.
