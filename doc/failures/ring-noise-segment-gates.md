# Ring noise deck left the header segments' gates floating

## What failed

With the coarse header step in the ring, the model bench at typical printed a ring jitter of 4.35 ps (total 4.47 ps, against 1.42 ps before the step), and an earlier build of the step gave 98753 ps.

## Cause

The ring noise deck copies the devices that carry channel current from `outp0` and from `vv` to a supply, and maps every gate to a held source. The segments of the main header and the limiter take their gates from the buses `gate0` and `gate1`, which the pass gates feed from vbh and which no channel path reaches, so the copies kept them as bare nodes. The deck's 1 Gohm shunt pulled them to 0 V, which turned both segments fully on, the off segment 0 included, with far more drain current and noise than the ring carries at hr = 10.

## Fix

`ring_noise_deck` in `benches/corner_blocks.tcl` holds `gate1` on the vbh source and `gate0` on vdd, as hr = 10 sets them. The model bench at typical then gave 0.75 ps of ring jitter and 1.28 ps in all (scratch run at 1e74d27 with the deep-stack bias of that build, an estimate from simulated sensitivities and device noise). The pass gates' own noise on the buses is not in the estimate, and `ring_gate_bus_noise` in `signoff/pending` says so.

## Runs

`signoff sim signoff/altone.toml model --corner typical` before and after the fix.
