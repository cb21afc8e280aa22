# Amplifier offset moved between the calibration levels

## What failed

With `cal` high the single-stage amplifier held vctrl 0.9 mV above vmid at vmid - 60 mV and 4.7 mV below it at vmid + 60 mV at typical, so the offset moved by 5.6 mV between the two levels. It moved 10.1 mV at slow_hot and 5.5 mV at fast_cold. The calibration needs less than 2 mV.

## Cause

The amplifier was a five-transistor stage of 20 nm devices with a loop gain of ten to twenty. Its output is its own inverting input, so the output device's drain moves with the level while the diode side stays put, and the systematic offset follows the level.

## Fix

A second stage was added, an nmos_slvt sink at the mirror load's density with a stacked PMOS source. The first stage's output now rests at the diode's voltage at every level. The offset step is 0.06, 0.02 and 0.06 mV at typical, slow_hot and fast_cold.

## Runs

Scratch operating-point deck of bias, pump, amplifier and filter with `cal` high, kv through kit inverters and the ring's header devices as load, at the three corners. The final figures come from the `pump` bench.
