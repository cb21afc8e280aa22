# Pump currents drifted apart across the window

## What failed

With plain mirrors on both sides the sink and source currents matched only near one voltage. At icp = 3 and slow_hot the sink was 18.6% below the source at out = 0.15 V and 9.3% above it at 0.40 V. Deeper stacks, lower current density and a trimmed PMOS reference brought the worst case down to about 9%, still short of a few percent.

## Cause

The sink's drain voltage is out and the source's is vdd less out, so channel-length modulation moves the two currents in opposite directions as vctrl moves. At 0.15 V the three-deep NMOS stack also starts to leave saturation.

## Fix

A replica of one sink unit and one source unit, joined through copies of the steering switches, is held at the output voltage by a small error amplifier that drives the sink gates. The source side stays a plain mirror and sets Icp. The currents now match within 1.5% from 0.15 to 0.40 V at icp = 0 and 3 at every corner, and within 5.5% at icp = 7 (the worst point is 0.15 V at slow_hot, where the sink switch and stack run out of headroom at 53 uA).

## Runs

Scratch DC deck of bias, pump and amplifier with the controls through kit inverters and out held by a voltage source, icp = 0, 3 and 7 at typical, slow_hot and fast_cold.
