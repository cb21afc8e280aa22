# mmd bench stopped on a tiny time step

## What failed

Three runs of `benches/mmd.tcl` stopped with "Timestep too small" on the drain node of the first kit clock inverter:

- the word sequence at fast_cold, at 104.7 ns;
- the 9 GHz sweep point at typical, 0.40 ns into its run, when the sweep ran its frequencies in one deck with `alterparam` and `reset`;
- the 3 GHz sweep point at fast_cold, 25 ps after the first source edge.

## Cause

In the sequence, the register inputs were changed at times written with five significant digits, and one change landed 0.8 ps after a corner of the clock source.

The two sweep failures do not follow from the deck alone. The 3 GHz deck at fast_cold stops at the same time with trap or gear, with or without KLU, with tighter tolerances and with a 100 ohm source resistance. It runs through when the stop time is shorter, or when the maximum step is 1/100 of the period instead of 1/50. We take it as a step-control weakness of ngspice with the stiff parasitic networks of the kit cells, and we did not pin it down further.

## Fix

- Each register input now changes a quarter of an input period after a source clock edge, and times are written with seven significant digits.
- Each sweep frequency has its own deck.
- A run that stops on a tiny time step is repeated with half the maximum step, at most twice. The bench prints the number of repeats as `step_retries`.

## Runs

- `sequence.sp`, fast_cold, first version of the bench: stopped at 104.7 ns. After the fix the same sequence completes at fast_cold.
- `sweep.sp`, typical, all frequencies in one deck: stopped at 0.40 ns of the 9 GHz run.
- `sweep3.0.sp`, fast_cold, 6.67 ps maximum step (1/50 of the period): stopped at 0.225 ns. With a 3.33 ps step it passed 16 ns.
