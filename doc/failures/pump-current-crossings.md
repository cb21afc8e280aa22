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

Not fixed. A pump reference that forces a fraction of vdd across a resistor of the filter's kind would make Icp follow vdd/R, so that Icp times R1, which sets the bandwidth, moves only with vdd (0.95 to 1.05). That changes the plan, so it is left to a review. A scratch version of the pump with such a reference (vdd/2 from a string, a five-transistor amplifier driving the PMOS reference onto 35 k) held Icp times R1 within 0.94 to 1.06 of typical at slow_hot, fast_cold and three of the crossings. Its amplifier's own offset left Icp 8% low at typical, and it found no operating point at slow and cold, so it is not ready. Until then the model must take the measured current of the chosen code at each corner (`icp_ua` of `pump_checks`), and the bandwidth and margin rows at the crossings will show the effect.

## Runs

`signoff sim signoff/altone.toml pump` at slow_hot with `--at temp=-40`, at fast_cold with `--at temp=125 --at vdd=0.665`, at slow_hot with `--at rscale=0.8 --at cscale=0.8`, and at fast_cold with `--at rscale=1.2 --at cscale=1.2`, schematic.
