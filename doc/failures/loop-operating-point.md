# Closed-loop decks found no operating point

## What failed

The first oscillator-point decks of `benches/loop.tcl` (bias, vco, mmd and the corrector with the serializer load) stopped before the transient. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and later nodes read NaN. Two scratch variants with the corrector left out took 9 minutes of CPU each and still failed.

## Cause

Three things were mixed up. The first variants left real nodes without a DC path: the bias outputs loaded only by 1 fF, and `clk_out` with the corrector taken out. With those fixed, the latches of the serializer load flip-flops and of the phase detector still have almost no conductance at the DC solution (the corrector and detector notes show the same at -40 C).

## Fix

- The oscillator-point deck holds the bias outputs at 0.35 V, as the pump and amplifier diodes do.
- Every loop deck sets `.options rshunt=1e9`, a 1 Gohm shunt on each node. It draws under a nanoampere a node.
- The ring gets its start state through `.ic` (outp0 = 0, outn0 = 0.4 V and so on), which the operating point holds and the transient then releases.

## Runs

`osc_1.sp` of `benches/loop.tcl` at typical, and scratch copies of it with the divider, the corrector or both taken out.
