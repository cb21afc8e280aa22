# Runner stopped on a deck's second end

## What failed

The first version of `benches/runner.tcl` stopped a bench with "expected integer but got 0.512" as soon as a deck ended a second time, which is what a step retry does. The divider benches were the first to retry (fast_cold stops at 5.2 ps), so they hit it first.

## Cause

The CPU tally added each run's seconds with `dict incr` on the deck's entry. `dict incr` takes whole numbers only, and the entry held the float of the first run. The same slip had stopped the loop bench once before.

## Fix

The tally now sets a new entry to 0.0 and adds with `expr`. `tests/test_runner.py` runs a deck through a stand-in ngspice that stops on a tiny time step at the first step of its list, and checks that the retry runs, that the deck's two ends add to its CPU, and that a stop with no step left fails the bench.

## Runs

`signoff sim signoff/altone.toml mmd --corner fast_cold` on the divider bench's branch, and `tests/test_runner.py`.
