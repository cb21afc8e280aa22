# Gain calibration counted a slow clk4 at N other than 16

## What failed

The logic bench found that the gain calibration assumed clk4 to be the oscillator over four at every N. The first logic left the divider at the programmed N while it counted clk4.

## Cause

clk4 is the output of the divider's second 2/3 cell. In each count of N that cell makes floor(N/4) cycles, so the mean clk4 frequency is f_osc floor(N/4) / N. This is f_osc / 4 only when N is a multiple of four, and at N = 11 it is 27 % low (2/11 of the oscillator). The count difference D, and with it the icp code, would then be wrong at N = 11, 13, 14 and 15.

## Fix

The logic sets the divider word to 16 while kv is 01 or 10, which covers both settle waits and both windows. The programmed N returns when the second window ends, at least 9 reference cycles before the loop closes, and the code formula still uses the programmed N.

## Runs

`tests/test_logic_sequence.py` starts at N = 11 and checks that p is 16 in every reference cycle of the kv steps after the first 8, and 11 after lock. With the fix removed, the same case counts 631 cycles with p = 11.
