# Settling run too short at slow_hot

## What failed

The first settling runs of the two-run loop bench lasted until the model's response to the 100 ps step had settled within 1 ps, plus 40 reference cycles, and at least 700 ns. At slow_hot that gave 702 ns, and `locked_cycles` was 22 against the row's 30. Typical (105) and fast_cold (115) passed.

## Cause

The loop was healthy but still moving. Its error fell from 119 ps through an undershoot of -32.5 ps to -10.8 ps at the end, and the tail decayed as a single exponential with a time constant of about 180 ns, which is R1 C1 at this corner (184 ns). At 700 ns the tail still stood about 1.2 ps from its final value and moved 0.56 ps over 16 cycles, so the count stopped on the 0.5 ps rule.

Two things made the tail larger than the model's. The first error was 119 ps, not 100 ps, because `fb` carries more load than `ref`, and the static error of -10.8 ps adds to the step that the loop removes. Beyond that the tail was about 1.9 times the model's for the same step. The model's ten-cycle agreement at this corner was 5.7%, so the difference builds up later in the response.

## Fix

The settling run now lasts until the model has settled within 0.25 ps, plus 40 cycles, and at least 700 ns. This lengthens only the slow_hot run (to about 850 ns), because at typical and fast_cold the 700 ns floor still sets the length. The lock rule is unchanged.

## Runs

The `loop` bench at slow_hot, typical and fast_cold with `signoff sim`, and the error record `settle_waves.txt.errors` of the slow_hot run.
