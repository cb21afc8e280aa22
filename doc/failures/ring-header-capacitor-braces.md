# Ring header load lost the braces of its capacitor

## What failed

The first `pump` bench with the ring's own header as the load stopped in ngspice with "can't find model '1p*cscale'" on the line `cvv vv vss 1p*cscale`, and then "incomplete or empty netlist".

## Cause

`ring_header_load` in `benches/ring_header.tcl` reads the ring's `cvv` line from the bench netlist as a Tcl list, and `lindex` strips the braces of `{1p*cscale}`. Without them ngspice reads the expression as a model name.

## Fix

The value is written back inside braces. The loop, model and pfdcp decks use the same procedure, and all of them ran with it at every corner in the clean-clone CI run at f21f3d1.

## Runs

`signoff sim signoff/altone.toml pump --corner typical` before and after the fix.
