# Shared tie cells in the loop decks

## What failed

To cut the CPU of the loop bench, every static control of the lock-point, settling and transistor decks was hung on one TIELOx1 and one TIEHIx1, each pin behind 100 ohm and its 10 fF of route, in place of a tie cell for each pin. One tie cell a pin had come to about 5% of the transistors of the whole-loop decks (24 cells of two devices each).

At slow_hot the transistor run's operating point then failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point stopped on a tiny time step with ngspice naming `tie_low`. The lock-point and settling decks of the same run, which share the same ties, converged, and so did every deck at typical and fast_cold.

## Cause

Not established. The TIELO cell holds its output low through an NMOS whose gate its own PMOS pulls up from the output node, so the shared output is a loop of two devices loaded by 20 gates, where each pin's own cell sees one gate.

## Fix

The change was reverted, and every pin keeps its own tie cell. The same slow_hot transistor deck with a tie cell for each pin, run by hand, converged and gave 0 miscounts, 62.5% correction and 5.29% model error.

## Runs

`signoff sim signoff/altone.toml loop` at typical, slow_hot and fast_cold with the shared ties (scratch, schematic), and the slow_hot the transistor deck of that run with the ties put back by hand, run alone in ngspice.
