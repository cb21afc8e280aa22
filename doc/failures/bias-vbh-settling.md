# vbh still moving after start fell

## What failed

In the first filter (4-fin reference at 20 uA, 500 k and 20 pF to vss) vbh had reached only 0.235 V of its final 0.299 V at slow_hot when `start` fell 0.2 us after the supply came up. The remaining error then decayed with the 10 us filter time constant. With 1 M and 10 pF to vdd the error at release was still 9 mV at slow_hot, and the header gain of about 38 GHz/V turns each mV into roughly 40 MHz.

## Cause

The bypassed filter still had to be charged by the reference diode alone. Its slew was set by the 20 to 40 uA sink, and its final settling by the diode's transconductance against 20 pF.

## Fix

The capacitor now returns to vdd, so vbh starts near the rail and has only the header's gate-source voltage to fall. While `start` is high a second reference leg of the same density doubles the current. It is switched at its gates and not at its drains, because a drain switch in the PMOS leg lowered that leg's current and left vbh 5 mV low at release. The bypass gate is now 8-fin slvt on both sides. vbh is now within 1 mV of its final value 0.30 us after the supply is up at slow_hot.

## Runs

Scratch power-up decks of the bias alone with a 500-fin header load, supply ramps of 10 ns, 200 ns and 10 us, `start` through a kit inverter, at typical, slow_hot and fast_cold.
