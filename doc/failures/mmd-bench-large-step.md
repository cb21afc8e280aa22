# mmd bench stopped on a tiny time step with a larger step

## What failed

To make room for the MASH streams, we tried to raise the largest step of the 4.8 GHz decks above the 4.17 ps (1/50 of the input period) of the earlier bench. The start-up deck at typical stopped with "Timestep too small" (a step of about 1e-23 s) at these largest steps:

| Largest step | Stop |
|---|---|
| 10.4 ps (1/20) | 227.5 ps, node `clock1` |
| 8.33 ps (1/25) | 227.5 ps, node `clock1` |
| 6.94 ps (1/30) | 336.5 ps, node `clock1` |
| 5.21 ps (1/40) | none, 13.5 ns run to the end |

`clock1` is the output of the first kit inverter of the input clock. Every stop falls 12.5 ps after the end of a source edge, or inside the supply ramp.

## What we tried

With a 10.4 ps step each of these still stopped, most of them at the same time:

- gear integration, backward Euler (`maxord=1`), `xmu=0.4`, `itl4=100`, `gmin=1e-9`, `rshunt=1e9`, `cshunt` of 0.01 fF and 0.1 fF, the default sparse solver instead of KLU;
- `reltol=5e-3` with `vntol=5e-5` and `abstol=1e-11`;
- a sine source instead of the pulse, 30 ps source edges, and 100 ohm or 2 kohm in series with the source (the trouble node moved to `source`);
- the kit cells with their coupling capacitors dropped, and a 1 ohm supply resistor (the trouble node moved to `vdd`).

The three clock inverters alone stop in the same way. Dropping the coupling capacitors let that small deck run at 10.4 ps but not the whole deck. The Newton iteration fails even at the smallest step, so the step control is not the cause, and the cause inside the device model is not found. The loop bench meets the same limit near 5 ps at its detector.

We also tried to launch the words from an XSPICE state machine clocked by fb, which would have made the start-up run unnecessary. Its `dac_bridge` outputs stopped the run with "Timestep too small; cause unrecorded" at the end of a word ramp, and XSPICE lowers `trtol` to 1 for the whole deck, which costs steps.

## Fix

- The largest step is 5.2 ps in every deck (1/40 of the 4.8 GHz period). At typical and slow_hot both stream runs go through with it.
- A deck that still stops is repeated with 0.6 times its step, at most twice, and the bench prints the number of repeats as `step_retries`. At fast_cold every deck stopped with 5.2 ps and ran with 3.12 ps, and at typical the two 3 GHz decks did the same. Each of these stops came early, so the stopped runs cost about 30 s of CPU together at fast_cold.
- The words stay on PWL sources, timed from the start-up run.
