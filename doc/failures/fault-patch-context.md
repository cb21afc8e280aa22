# Fault patches that stopped applying

## What failed

The clean-clone CI run at 96af255 ended SIGNOFF FAIL in its faults check: `patch` rejected both hunks of `tests/faults/pump_segment_wrong_bit.patch` ("2 out of 2 hunks FAILED"), so the pump fault was never planted. The divider patch would have failed the same way one commit later.

## Cause

The reasons beside the devices of `blocks/cp.sp` and `blocks/mmd_ext.sp` were regrouped into one comment over each group of like devices. The device lines did not change, but every line of a patch's context carried its old trailing comment, so the context no longer matched. Nothing short of a CI run applies the patches.

## Fix

- Both patches were remade against the present cells with the same device changes (the icp3 gate passes moved to icp2, the clock gate of the fourth divider cell tied open), keeping their first lines.
- `tests/test_fault_patches.py` checks in `make test` that every patch applies to the tree and begins as a deliberate test bug, so a stale patch now fails before the sign-off run.

The clean-clone CI run at 3c061a8 then caught all three faults: 1 miscount at every corner for the divider, 27.4 MHz of bandwidth at slow_hot for the pump, and 2 failed checks for the logic.
