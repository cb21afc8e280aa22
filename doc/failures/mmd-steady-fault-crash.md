# Divider fault stopped the steady-count measurement

## What failed

The first run of `mmd_steady` on a copy with `tests/faults/mmd_free_running_cell.patch` applied, at typical and before commit af27fa8, ended with an error instead of a figure. The deck itself ran through, and the counts it read were 15 15 8 against the words 15 15 16, so the fault was there to see. The measurement then stopped with "no period at N = 16", and signoff takes a bench that stops as a crash, not as a caught fault.

## Cause

`sequence_figures` in `altone.divider` took the delay from `clk` to `fb` and the supply power over the periods that counted 16 and were registered at 16, and raised an error when there were none. The transition deck always has many such periods, but the steady deck has exactly one, which is the count that the fault gets wrong.

## Fix

The delay and the power are left out when no count at 16 is right, and the count figures are given as before. A unit test holds a run whose only count at 16 is wrong. With the fix the patched copy gives `miscounts = 1` at every corner, which fails `mmd_steady_counts` (see Multi-modulus divider, Results).
