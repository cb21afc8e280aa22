# Loop decks stopped on a tiny time step

## What failed

With a largest step of 3 ps or 4 ps, runs of `benches/loop.tcl` stopped with "Timestep too small" (a step of about 4e-24 s). The oscillator-point deck at fast_cold stopped at 314 ps with a 3 ps step and at 85 ps with a 4 ps step. The closed loop at typical with a 3 ps step stopped at 50 ns, after 12 minutes of CPU. ngspice names a static control net as the trouble node, mostly `start`, otherwise a tie-cell output such as `p0` or `code_up1`.

The settling run of the two-run loop form met the same stop. With the oscillator and divider behavioural, a largest step of 10 ps or 20 ps stopped at the first reference or feedback edge, again naming `start` or another tie output.

## What we tried

On the fast_cold oscillator-point deck, each of these still stopped at the same time:

- `start` from an INVx3 or from an ideal source (the failure moved to `code_up0`);
- every tie cell replaced by an INVx1 from a DC source;
- the gate of each start device of the ring, and of the bias filter switch, tied off in turn, and all of them at once;
- 10 fF of route load on every static control net;
- gear integration, `itl4=100`, `gmin=1e-11`, `chgtol=1e-13`, `trtol=20`, and other values of the first `.tran` argument.

On scratch copies of the settling deck at typical with a 20 ps step:

- the tie cells from the kit's schematic netlist instead of the lumped extracted one (trouble moved to the tie cell's inner node);
- every static control from an ideal source (trouble moved to `nbias` in the bias);
- `vntol` up to 1e-4, `abstol`, `reltol` 1e-2 and 1e-4, `xmu=0.1` and 0.4, `bypass=0`, `gmin=1e-9`, `rshunt` down to 1 Mohm, and KLU.

Every one still stopped. Cutting the deck down found the smallest case: the detector alone, with ideal 20 ps pulses on `ref` and `fb`, stops 44 ps after the first reference edge with a 10 ps or 20 ps step, and ngspice names `xpfd.up_s1`. Two kit inverters alone run at 20 ps. The detector runs at 5 ps. Extra capacitance on the detector's stack nodes (1 fF) or on its other nodes did not cure it, and 1 fF on every net did only by chance. The named node only shows where the step control gave up. The stop comes from the detector's switching at a step above about 5 ps, and the cause inside the device model is not found.

## Fix

- The whole-loop decks use a largest step of 2 ps (104 steps in a 4.8 GHz period). Every oscillator point at the three corners ran with it. A run that still stops is repeated once with 1.5 ps.
- The settling run, which has no 4.8 GHz node, uses 5 ps and falls back to 3 ps and then 2 ps.
- Each static control net keeps its 10 fF route load. These nets run from the logic block to the analog blocks.
- The bench prints `step_retries`.

A 2 ps step costs about 1.4 times the CPU time of a 3 ps step. Because the step stays at 5 ps, the settling run costs about 1 s of CPU for each simulated ns, so the two-run form saves less than the plan assumed.

Forcing small steps only around the edges, with breakpoints from a PWL source, made the run slower: every breakpoint restarts the step from a tenth of the distance to the next one.

## Runs

`osc_1.sp` of `benches/loop.tcl` at fast_cold and typical with the variants above, the typical closed loop with a 3 ps step, and scratch copies of the settling deck and of the detector alone at typical.

## Second look, for the CPU budget

The settling run at typical takes about 140,000 time points of 5 ps for its 701 ns, at 2.3 Newton iterations a point, and device evaluation is 89% of its time. A larger step is the only large saving, so we looked at the stop again on 60 ns copies of the settling deck and on the detector alone.

- After the stop, `show` gives `nan` for the drain current of most devices. The first Newton step that fails at a large step leaves NaN in the solution from which every smaller retry starts, so no step is small enough. This is why the stop does not move with the step control.
- `trtol=1`, `newtrunc`, gear with `trtol=1`, and a 10 ps step with `trtol=1` all stopped within the first reference cycle, as before.
- A 10 ps step with `reltol=1e-4` and `chgtol=1e-16` ran, but rejected 1941 of 11524 points and saved only 13% of the CPU.
- Breakpoints every 15 ps from 150 ps before to 250 ps after each reference edge, with a 20 ps step between them, stopped 268 ps after the first edge, where the pump and amplifier are still recovering. Windows to 800 ps ran and saved 28%, because every breakpoint restarts the step at a tenth of the gap, so the windows cost more points than the 5 ps step and only the quiet 40% of each cycle gains.

The saving of the last variant depends on the feedback edge staying inside windows placed about the reference, and the deck would carry a PWL source of several thousand breakpoints, so the settling run keeps its 5 ps step. Its CPU time stands in the pending row of the CI budget.

A uniform step just above 5 ps does not hold either. On 60 ns copies of the typical settling deck a 6 ps step ran (10% less CPU) and 7 ps ran (23% less), but 8 ps stopped at 11 ns, and the whole fast_cold settling deck at 7 ps stopped at 1.22 ns. The pair's decks fare the same: the fast_cold oscillator point at 2.5 ps stopped at 80 ps.
