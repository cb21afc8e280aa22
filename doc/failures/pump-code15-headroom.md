# Pump branches left saturation at code 15

## What failed

With the 40 uA segment added, code 15 (90 uA) matched within 3% at typical and fast_cold, but at slow_hot the sink was 16.9% below the source at out = 0.15 V and the source was 14.5% below the sink at 0.40 V.

## Cause

The steering switches were 8-fin lvt devices sized for 50 uA. At 90 uA and slow_hot the sink switch dropped 85 mV at 0.15 V, leaving the sink stack 65 mV, and the source switch dropped 167 mV at 0.40 V, leaving the source stack 98 mV. The replica's switch copies were also 8 fins at one unit (5 uA), so the replica held its own drains far from those of the segments and could not correct them.

## Fix

The steering switches became 18-fin slvt devices and their replica copies 1-fin slvt devices, so a copy carries the same current a fin as its switch at code 15. The replica then reproduces the segments' drain voltages at the largest code, even where the sinks leave saturation. A first try with 18-fin nmos_lvt and 36-fin pmos_lvt switches also matched code 15 within 0.5%, but loaded the detector's DN outputs with 36 fins and left code 3 4.9% apart at 0.15 V and slow_hot. The slvt version leaves code 3 at 3.3% there and code 15 within 0.44% at every corner.

## Runs

Scratch DC deck of bias, pump and amplifier with the controls through kit inverters and out held by a source, codes 3, 7 and 15 from 0.15 to 0.40 V at the three corners. The final figures come from the `pump` bench.
