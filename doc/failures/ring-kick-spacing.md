# Ring kicks too close at the change of node

## What failed

The first kick run at typical stopped in the analysis with "kick 23 has too few quiet edges around it". Kick 23 was the last of the 24 kicks on outp0.

## Cause

Each kick is placed at its own fraction of a cycle inside a slot of three cycles (four on vv). The fraction grows with the kick number, so the last kick on outp0 came late in its slot and the first kick on vv early in the next one, about two cycles later. The ring ran 0.03% slower than 4.8 GHz, so only one edge lay between the last settling edge and the next kick, and a shift cannot be fitted from one edge.

## Fix

A spare cycle now separates the kicks on outp0 from those on vv. Within a set the fraction grows by one kick's share at a time, so consecutive kicks are always at least a slot apart.

## Runs

`kicks.sp` of the model bench at typical, and the same waveforms analysed again without the failing kick.
