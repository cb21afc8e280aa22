# Half-sum drift over its row at slow_hot with the calibrated pump

## What failed

With the gain calibration in the loop bench, slow_hot runs at code 12 (77 uA) instead of code 3 (30 uA). The transistor pair then gave a drift of the half sum of 0.55 ps a cycle against the row's 0.5, up from 0.26 ps at code 3. Every other figure of that run passed: 110 locked cycles, -14.6 ps of static error, 85.5 % correction and 11.3 % from the model.

## Cause

Both runs of the pair took their steps about zero phase error, but the loop's own equilibrium at slow_hot lies at -14.6 ps. The sink runs 3 uA above the source at code 12 (78.7 against 75.7 uA), so the loop settles where the pulse widths cancel that charge. The half sum therefore started 14.6 ps from lock and moved towards it, and with 2.6 times the pump current it moved faster. The preset frequency was off by only 0.24 MHz, which alone moves the edge by about 0.17 ps a cycle before the loop acts.

## Fix

The settling run now goes first, and both transistor runs take their steps about its settled static error (`pair_center_ps`). The half difference, and with it the correction and the model comparison, is unchanged, and the half sum starts in lock, so its slope shows what the presets add. The transistor runs wait for the settling run, which costs wall time but no CPU time.

## Runs

The `loop` bench at slow_hot with `signoff sim`, before and after the change.
