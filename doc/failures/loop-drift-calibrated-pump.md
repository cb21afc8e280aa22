# Half-sum drift over its row at slow_hot with the calibrated pump

## What failed

With the gain calibration in the loop bench, slow_hot runs at code 12 (77 uA) instead of code 3 (30 uA). The transistor pair then gave a drift of the half sum of 0.55 ps a cycle against the row's 0.5, up from 0.26 ps at code 3. Every other figure of that run passed: 110 locked cycles, -14.6 ps of static error, 85.5 % correction and 11.3 % from the model. The preset frequency was off by 0.24 MHz, which alone moves the edge by about 0.17 ps a cycle before the loop acts.

## Cause

The half sum did not start in lock, for two reasons.

- The pair took its steps about zero, while the loop's own equilibrium at slow_hot lies at -14.6 ps. The sink runs 3 uA above the source at code 12 (78.7 against 75.7 uA), and the loop settles where the pulse widths cancel that charge. The half sum moves towards it, faster with 2.6 times the pump current.
- The reference reached the detector about 10 ps later than the preset meant. The delay of the reference buffer is measured from the middle of the source's 20 ps edge, but the preset subtracted it from the start of that edge. At fast_cold the first reference edge came 11.3 ps after its preset time, while the first feedback edge came within 0.8 ps of its own.

A run with the steps about -14.6 ps but the reference still 10 ps late started the half sum at -25.3 ps and gave 0.95 ps a cycle, which showed the second cause.

## Fix

Not done yet. The fix is to start the reference source half an edge earlier and to take both steps about the settling run's static error, so that the half sum starts in lock. The half difference, and with it the correction and the model comparison, does not change. The settling run must then finish before the pair starts, which costs wall time but no CPU time. A run of the bench with this change at slow_hot was stopped before its transistor runs, so the change is not in the bench, and the drift row stands missed at slow_hot.

## Runs

The `loop` bench at slow_hot with `signoff sim`, with the steps about zero and about the static error with the late reference. The edges of the fast_cold transistor runs against the presets of its 9 ns oscillator run.
