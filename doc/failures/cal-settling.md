# vctrl settled too slowly after a kv step

## What failed

With `cal` high, vctrl must settle within 1 mV during the 64 reference cycles (213 ns) that the logic waits after each kv step. After a step from vmid + 60 mV to vmid - 60 mV, vctrl took the times below to settle (scratch transient deck with the real filter).

| Attempt | typical | slow_hot | fast_cold |
|---|---|---|---|
| single-stage amplifier, 4-fin short, 1 pF on vmid | 798 ns | 1075 ns | 504 ns |
| two stages, 30 uA output stage, 4-fin short | 443 ns | 690 ns | 279 ns |
| short of 24 fins a side, 0.5 pF on vmid | 184 ns | 379 ns | 111 ns |
| stacked output stage | | 396 ns | |
| short of 48 fins a side | | 342 ns | |
| 60 uA output stage, 0.2 pF on vmid | | 251 ns | |

## Cause

In calibration the amplifier drives C1 (15 pF) through R1 (8.5 k), which is 184 ns at slow_hot with R and C at 1.2. vctrl sits away from the amplifier's output by R1's current times the amplifier's closed-loop output resistance plus the resistance of the short from `dump` to `out`, which is outside the amplifier's loop. For 1 mV at 213 ns that sum must stay near 250 ohms at slow_hot. The single-stage amplifier gave about 6 k, and the short's PMOS half conducts little near 0.2 V. Halving the compensation capacitor changed nothing, so the loop gain at low frequency was the limit and not the bandwidth.

## Fix

The input pair became stacks of three, the output stage runs at 60 uA, and the short's NMOS half has 96 fins. vctrl settles in 50, 161 and 30 ns at typical, slow_hot and fast_cold (`pump` bench), inside the 213 ns wait.

## Runs

Scratch transient deck of bias, pump, amplifier and filter with `cal` high, the ring's header devices as load and kv through kit inverters, 1.5 us with 0.5 ns steps, at the three corners. The final figures come from the `pump` bench.
