# Gain calibration count off by more than one at slow_hot

## What failed

The logic bench case `gain_slow_hot_count_one_off` read CAL_COUNT = 26 where the stand-in oscillator gives 24.83, and the case asks for a count within one of that. The icp code was still right (9) and the loop gain inside 0.75 to 1.33, but the count is 4.7% off, close to the plan's 5% resolution. The case passed before the divider word was held at 16 during the counts, which moved the windows against the clk4 phase.

## Cause

Each window counts clk4 edges between an enable edge and its end, both synchronised into clk4, so each count can be one edge above or below the true count. D is the difference of two such counts, so it can be off by up to 2 counts, 8% of the 25 counts that slow_hot gives in 256 reference cycles. The plan's 5% at the slowest corner needs windows of 512 cycles at least.

## Fix

Each window now lasts 512 reference cycles (GAIN_WINDOW), so slow_hot gives 49.7 counts and the two-count error is 4.0 % of D. The rule becomes code = floor((384 N + 5 D) / (10 D)) - 3 with the design D at 102.4, in `rtl/gain_cal.sv`, `altone.calibration`, the model's lock time and the benches' presets together. A difference twice the old one gives the same code under the new rule, and the ring frequencies of the typical run at 6ea9786 give D = 126 and code 2 as before. The 12-bit counter still holds a window (3072 edges at 1.8 GHz). The logic bench's gain cases now allow two counts, which is the same 4 % of D that one count was at 256 cycles, and the slow_hot case also checks the plan's 5 %. The longer window adds 512 cycles (1.7 us) to the lock time, which is a stretch row that was already unmet.

Counting both edges of clk4 would also halve the error without the extra lock time. It needs a second counter on the falling edge and its own synchroniser, and the step between the two edges follows clk4's duty, so it was not taken.

## Runs

`signoff sim signoff/altone.toml logic --corner typical` at the merged logic and in the clean-clone CI run at 6ea9786 showed the miss. With the fix, the same command at 9afb37c gave 0 failures over 31 cases, with D = 50 against an ideal 49.66 in gain_slow_hot_count_one_off.
`signoff sim signoff/altone.toml model --corner slow_hot` at 9afb37c counted 2037 and 2096 (D = 59) and kept code 7, with the lock time at 10.52 us against 8.81 us before.
