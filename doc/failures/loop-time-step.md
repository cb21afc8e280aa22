# Loop decks stopped on the tie-cell outputs

## What failed

With a 4 ps largest step, the oscillator-point deck stopped at 93 ps with "Timestep too small" on `start`, which was driven by a kit TIELOx1. With a 3 ps step and 2 fF on `start` it ran, until the detector and the reference buffer were added to the deck. It then stopped at 1.05 ns, just after the first reference edge, again on `start`. Driving `start` from an INVx3 moved the failure to `code_up1`, another tie-cell output.

## Cause

The static controls are driven by tie cells whose outputs carry well under 1 fF of their own. The loop's fast edges couple into them through large gates (the 96-fin start devices of the ring, the corrector's trim legs), and the step control of ngspice gives up on these nets. A stiffer driver alone only moves the failure to the next such net.

## Fix

Every static control net carries a 10 fF route load. These nets run from the logic block to the analog blocks, so 10 fF stands for a few tens of micrometres of wire. The deck also limits the step to 3 ps (69 steps in a 4.8 GHz period). With both, every oscillator point and the closed loop ran at typical.

## Runs

`osc_1.sp` of `benches/loop.tcl` at typical, with a 4 ps and a 3 ps step, 2 fF and 10 fF on `start`, and `start` from a TIELOx1 and from an INVx3.
