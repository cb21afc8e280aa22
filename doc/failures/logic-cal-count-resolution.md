# Gain calibration count off by more than one at slow_hot

## What failed

The logic bench case `gain_slow_hot_count_one_off` read CAL_COUNT = 26 where the stand-in oscillator gives 24.83, and the case asks for a count within one of that. The icp code was still right (9) and the loop gain inside 0.75 to 1.33, but the count is 4.7% off, close to the plan's 5% resolution. The case passed before the divider word was held at 16 during the counts, which moved the windows against the clk4 phase.

## Cause

Each window counts clk4 edges between an enable edge and its end, both synchronised into clk4, so each count can be one edge above or below the true count. D is the difference of two such counts, so it can be off by up to 2 counts, 8% of the 25 counts that slow_hot gives in 256 reference cycles. The plan's 5% at the slowest corner needs windows of 512 cycles at least.

## Fix

Not done. A 512-cycle window halves the error, at the cost of 1.7 us of lock time, and changes the rule (the design D becomes 102.4) in the logic, the model and the benches together. The case stays in the logic bench as a listed miss (`signoff/pending`).

## Runs

`signoff sim signoff/altone.toml logic --corner typical` at the merged logic, and the clean-clone CI run at 6ea9786.
