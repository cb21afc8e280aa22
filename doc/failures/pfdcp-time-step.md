# Detector-and-pump decks stopped on a tiny time step

## What failed

The first `pfdcp` decks, run with the default tolerances and a largest step of 10, 20 or 40 ps, stopped with "Timestep too small" at the first reference edge (about 1.02 ns) or at the first reset (1.14 ns). ngspice named `start`, `cal` or `ref_mid` as the trouble node. With a 5 ps step they ran, but cost 22 s of CPU for 14 ns, and the net charge a cycle came out 5% below a run at a 1 ps step (-0.612 against -0.644 fC).

This is the stop of the loop decks (see the note on the loop time step), and cutting the deck down gave the same smallest case: the detector with two kit inverters on each input fails, the inverters alone run.

## What we tried

On the typical deck with a 20 ps step, each of these alone still stopped: `itl4=100`, `trtol=1`, `chgtol=1e-16`, `reltol=1e-4`, KLU, and the kit inverters from the kit's schematic netlist.

## Fix

`reltol=1e-4` and `chgtol=1e-16` together let the deck run with a largest step of 20 or 40 ps. The net charge of each cycle agrees with a run at a 1 ps step within 0.1% at 20 ps and 0.4% at 40 ps, and the ripple's first harmonic within 0.5%. The deck costs about 9 s of CPU for 9.4 ns at 40 ps.

The bench starts at 40 ps and repeats a deck that stops with 20 ps and then 5 ps, and prints `step_retries`.

## Runs

Scratch copies of the typical deck without mismatch and of seed 6's first run, with the variants above, against the same deck at a 1 ps step with `reltol=1e-4`.
