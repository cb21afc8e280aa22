# Loop decks stopped on a tiny time step

## What failed

With a largest step of 3 ps or 4 ps, runs of `benches/loop.tcl` stopped with "Timestep too small" (a step of about 4e-24 s). The oscillator-point deck at fast_cold stopped at 314 ps with a 3 ps step and at 85 ps with a 4 ps step. The closed loop at typical with a 3 ps step stopped at 50 ns, after 12 minutes of CPU. ngspice names a static control net as the trouble node, mostly `start`, otherwise a tie-cell output such as `p0` or `code_up1`.

## What we tried

On the fast_cold oscillator-point deck, each of these still stopped at the same time:

- `start` from an INVx3 or from an ideal source (the failure moved to `code_up0`);
- every tie cell replaced by an INVx1 from a DC source;
- the gate of each start device of the ring, and of the bias filter switch, tied off in turn, and all of them at once;
- 10 fF of route load on every static control net;
- gear integration, `itl4=100`, `gmin=1e-11`, `chgtol=1e-13`, `trtol=20`, and other values of the first `.tran` argument.

The failure time follows the largest step and not the circuit change, so the named node is only where the step control gave up. The cause is not found.

## Fix

- The loop decks use a largest step of 2 ps (104 steps in a 4.8 GHz period). Every oscillator point at the three corners ran with it.
- A run that still stops is repeated once with 1.5 ps, and the bench prints `step_retries`.
- Each static control net keeps its 10 fF route load. These nets run from the logic block to the analog blocks, and with the load one failing oscillator point at typical ran through.

A 2 ps step costs about 1.4 times the CPU time of a 3 ps step.

## Runs

`osc_1.sp` of `benches/loop.tcl` at fast_cold and typical with the variants above, and the typical closed loop with a 3 ps step.
