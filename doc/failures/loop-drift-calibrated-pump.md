# Half-sum drift over its row at slow_hot with the calibrated pump

## What failed

With the gain calibration in the loop bench, slow_hot runs at code 12 (77 uA) instead of code 3 (30 uA). The transistor pair then gave a drift of the half sum of 0.55 ps a cycle against the row's 0.5, up from 0.26 ps at code 3. Every other figure of that run passed: 110 locked cycles, -14.6 ps of static error, 85.5 % correction and 11.3 % from the model. The preset frequency was off by 0.24 MHz, which alone moves the edge by about 0.17 ps a cycle before the loop acts.

## What we found

The half sum does not start at zero. In a second run, with both steps taken about the settling run's static error of -14.6 ps, the half sum started at -25.3 ps instead of -14.6 ps and rose to -17.5 ps by the tenth cycle (0.95 ps a cycle). The first edges of the transistor runs therefore sit about 10.6 ps earlier, feedback against reference, than the 9 ns oscillator run at the lock voltage predicts. The half sum then moves towards the loop's static error, and with 2.6 times the pump current it moves faster, which is what the drift reads. The sink runs 3 uA above the source at code 12 (78.7 against 75.7 uA), which sets the -14.6 ps.

The offset is not explained yet. The oscillator run loads `ref` with its wire only, while the detector's inputs add a few fins of gate, which accounts for a few ps at most.

## Fix

None yet. The bench keeps its steps about zero, as before, and the drift row stands missed at slow_hot. Two ways are open: preset the pair from an oscillator run that carries the detector as load on `ref` and `fb`, so that the predicted first edge matches, or take the pair's start from a saved state of one shared run.

## Runs

The `loop` bench at slow_hot with `signoff sim`, once with the steps about zero and once about the static error (the second change was reverted).
