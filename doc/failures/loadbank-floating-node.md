# Load bank switches left floating nodes

## What failed

The first load bank used an NMOS gate capacitor with its channel terminals on a middle node, switched to vss by a second NMOS. With a bit low the middle node floats. The operating point then reported singular matrices on the middle nodes, and one corner point stopped with "Timestep too small" in the bias start-up node before the transient began.

## Cause

A node held only by an off transistor and a capacitor has no DC path, so the operating point depends on leakage alone.

## Fix

Each load is now a PMOS whose gate is the ring node and whose drain, source and bulk are the band bit itself. A high bit inverts the channel under the whole swing of the node, and a low bit leaves only overlap and fringe capacitance. There is no middle node and no switch device. The off-state capacitance is about 0.55 of the switched step, higher than with a switch, and the ring inverters were kept small enough that the range still covers the corners.

## Runs

Scratch ring decks with the switched NMOS bank at typical, slow_hot and fast_cold, band 7 at 0.15, 0.275 and 0.40 V. The failing point was 0.15 V at typical. With the PMOS bank the operating point converges at every point of `benches/osc.tcl`. ngspice still warns of a singular matrix on the internal drain nodes of some load devices during the first operating-point steps, because their drain, source and bulk are one net, and this does not stop a run.
