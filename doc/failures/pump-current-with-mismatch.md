# Pump current spread with mismatch

## What failed

In the `pfdcp` bench the pump's charge gain at code 3 spreads from 19 to 43 fC/ns over the ten seeds at typical, and from 18 to 48 fC/ns at fast_cold, against 30 fC/ns without mismatch. The loop gain must stay within 0.75 to 1.33 of its design value, and the gain calibration measures only Kvco/N, so this spread alone would take the loop out of its window for several seeds.

## Cause

DC decks of the bias, pump and amplifier with the pump output held at the typical lock voltage (0.289 V) split the spread by block. Mismatch in the bias alone gives 21.1 to 45.4 uA at code 3 (mean 31.3 uA, sigma 6.9 uA, so about 22%). Mismatch in the pump and amplifier alone gives 25.5 to 33.9 uA, and it sets the difference of sink and source, which reaches 11% (seed 9). The bias's 10 uA to the pump comes from a 4-fin pmos_lvt mirror (`npcp`) of a 4-fin diode, on a core of 2-fin and 8-fin devices, and each 4-fin device has 7.5 mV of threshold sigma. The bias was not split further.

## Fix

Every current-setting device of the bias and the pump's own mirrors is now a stack sized for a current sigma of about 1.5% a mirror (the Bias note's section Matching gives the sizes). The pump's input mirror and reference run at 30 uA instead of 10 uA, and the replica units are four segment units wide. The `pump` bench runs the bias, pump and amplifier over 20 seeds at code 3 and holds the pump current's sigma to 3%. At commit 7a903f0 it is typical 2.62%; slow_hot 2.17%; fast_cold 2.96%; fast and hot at 0.665 V 2.19%; slow with R and C at 0.8 1.90%.

## Runs

`pfdcp` bench at typical, slow_hot and fast_cold (commit 3a8b52b), and scratch DC decks of seeds 1 to 10 at typical with mismatch in every block, in the bias alone, and in the pump and amplifier alone.

After the fix: `signoff sim signoff/altone.toml pump` at the three corners and the four crossings, commit 7a903f0.
