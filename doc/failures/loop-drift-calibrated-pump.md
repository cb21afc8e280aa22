# Half-sum drift over its row at slow_hot with the calibrated pump

## What failed

With the gain calibration in the loop bench, slow_hot runs at code 12 (77 uA) instead of code 3 (30 uA). The transistor pair then gave a drift of the half sum of 0.55 ps a cycle against the row's 0.5, up from 0.26 ps at code 3. Every other figure of that run passed: 110 locked cycles, -14.6 ps of static error, 85.5 % correction and 11.3 % from the model. The preset frequency was off by 0.24 MHz, which alone moves the edge by about 0.17 ps a cycle before the loop acts.

## Cause

The half sum did not start in lock, for two reasons.

- The pair took its steps about zero, while the loop's own equilibrium at slow_hot lies at -14.6 ps. The sink runs 3 uA above the source at code 12 (78.7 against 75.7 uA), and the loop settles where the pulse widths cancel that charge. The half sum moves towards it, faster with 2.6 times the pump current.
- The reference reached the detector about 10 ps later than the preset meant. The delay of the reference buffer is measured from the middle of the source's 20 ps edge, but the preset subtracted it from the start of that edge. At fast_cold the first reference edge came 11.3 ps after its preset time, while the first feedback edge came within 0.8 ps of its own.

A run with the steps about -14.6 ps but the reference still 10 ps late started the half sum at -25.3 ps and gave 0.95 ps a cycle, which showed the second cause.

## Fix

With the ring, pump and amplifier of the gain calibration the drift grew to 1.33 ps a cycle at typical and 0.82 at slow_hot. The 9 ns oscillator run at the lock voltage, with every load of the transistor runs, found the whole oscillator at 4.79844 GHz at typical and 4.79948 GHz at slow_hot, 0.032% and 0.011% below the target. That alone moves the half sum by about 1.1 and 0.35 ps a cycle.

- The pair now starts one Newton step closer to lock, at vlock + (4.8 GHz - flock) / Kvco, with its first feedback edge moved by the same frequency ratio. Its preset then matches the settling run's own final control voltage within 0.01 mV (0.251275 V at typical, 0.30074 V at slow_hot). The drift fell to 0.54 and 0.60 ps a cycle.
- The reference source also starts half an edge earlier, because ref_delay runs from the middle of its edge. The drift fell to 0.18 ps a cycle at typical and 0.39 at slow_hot, with correction and model agreement unchanged within 0.4%.

The steps are still taken about zero rather than about the settling run's static error, which is now -2.4 ps at typical and -5.3 ps at slow_hot, so the pair and the settling run keep running side by side.

## Runs

The `loop` bench at slow_hot with `signoff sim`, with the steps about zero and about the static error with the late reference. The edges of the fast_cold transistor runs against the presets of its 9 ns oscillator run. The `loop` bench at typical and slow_hot with the present blocks, and its the transistor deck and `trail.sp` rerun by hand with the Newton step and then with the earlier reference as well.

## Fast and cold

At fast_cold the first oscillator point lay 0.59% below the target, and the Newton step through the Kvco of the ring runs left 0.023% (a second 9 ns run at the stepped voltage gave 4.79891 GHz), so the half sum drifted by 0.542 ps a cycle in the clean-clone CI run at 6ea9786.

- Where the first point misses by more than 0.05%, the bench now runs the oscillator a second time at the stepped voltage, beside the settling run, and takes a secant step through both points (-2.748 GHz/V against -2.858 from the ring runs).
- The settling run now goes first, and the pair takes its steps about the settled static error, so the half sum starts where the loop rests.

The `loop` bench at fast_cold (schematic, one run by `signoff sim`) then gave 0.0094 ps a cycle of drift, with 74 locked cycles, 1.69 ps of static error, 59.2% correction and 5.3% from the model. The second point cost 118 s of CPU at that corner, where the bench took 2837 s in all.
