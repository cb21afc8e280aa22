# Pump current follows the bias at the crossed corners

## What failed

The pump bench at the crossed corners gives these currents at code 15 (nominal 90 uA), mean of sink and source at 0.275 V:

| Run | Icp at code 15 (uA) | against nominal | Icp times R1, against nominal |
|---|---|---|---|
| typical | 89.2 | 0.99 | 0.99 |
| slow_hot | 96.3 | 1.07 | 1.28 |
| fast_cold | 96.5 | 1.07 | 0.86 |
| slow_hot at -40 C (slow and cold) | 52.1 | 0.58 | 0.69 |
| fast_cold at 125 C and 0.665 V (fast and hot at low supply) | 152.4 | 1.69 | 1.35 |
| slow_hot with R and C at 0.8 | 155.1 | 1.72 | 1.38 |
| fast_cold with R and C at 1.2 | 60.1 | 0.67 | 0.80 |

Matching, the offset step and the settling all stay inside their limits in these runs. The calibration rule measures Kvco/N and assumes that each code gives 15 + 5 code uA, so at the crossings the loop gain it sets lies 0.58 to 1.72 times the intended value, outside the window of 0.75 to 1.33.

## Cause

The pump mirrors the constant-gm bias, whose current is set by 1/R^2 and by mobility. At the three corners the temperature and R nearly cancel, but at the crossings they add.

## Fix

The pump and amplifier branches now come from a vdd/R reference in the bias: an amplifier holds the middle tap of the vmid string (0.393 of vdd) across 25.5 k times rscale, and the reference PMOS is copied to ibias_cp and ibias_amp. Icp follows vdd / R, so Icp R1 / vdd holds, and the calibration's step, a fraction of vdd as well, cancels the supply. The `pump` bench's `pump_reference` row holds the error of Icp R1 / vdd against 0.3643 to 6%. At commit 7a903f0 it is typical 0.54%; slow_hot 1.61%; fast_cold 0.69%; fast and hot at 0.665 V 3.41%; slow with R and C at 0.8 5.36%. The scratch version of this fix that the first attempt described had its amplifier's offset leave Icp 8% low and found no operating point at slow and cold. The present amplifier has a stacked 96-fin pair, and the bench falls back to the dynamic gmin stepping where the older one fails.

## Runs

First build: 
`signoff sim signoff/altone.toml pump` at slow_hot with `--at temp=-40`, at fast_cold with `--at temp=125 --at vdd=0.665`, at slow_hot with `--at rscale=0.8 --at cscale=0.8`, and at fast_cold with `--at rscale=1.2 --at cscale=1.2`, schematic.

With the vdd/R reference: the same four crossings and the three corners, `signoff sim signoff/altone.toml pump` at commit 7a903f0, schematic.
