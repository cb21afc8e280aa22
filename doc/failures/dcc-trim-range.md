# Corrector trim range too small, then centred off the input duty

## What failed

The first buffer had a 4-fin trim inverter with 1-fin legs and only the restoring inverter on the trim node. At typical it moved the duty of `out` from 46.0 % (t = -15) to 49.6 % (t = +15), about 1.8 % each way against the 5 % that the trim must cover. A 12-fin trim stage driving a 16-fin restoring stage did no better at slow_hot (46.2 % to 48.3 %).

Slowing the trim node with capacitance gave range, but the mid code then moved away from the input duty. With 16 fins on both sides and 900 fins of MOS capacitance on each rail, the mid code gave 40.9 % at typical for a 47.5 % input, and the first up step was 1.7 %. With the PMOS at 20 fins and 600 fins of capacitance it gave 51.1 % at typical and 50.1 % at slow_hot, while the range at fast_cold was only +3.2 % and -5.0 %.

## Cause

The range is set by how much the legs change the edge time of the trim node, which is the node time constant times the relative change in drive. The fast ring-buffer-sized trim stage had edges of a few picoseconds, so even doubling its drive moved the output by less than 4 ps. Once the node is slow, any difference between the PMOS and NMOS drive also turns into a duty error at the mid code, at the same gain.

## Fix

The trim stage now has 16 fins NMOS and 19 fins PMOS with 800 fins of MOS capacitance on each rail. The full sweep of the check bench covers at least 5.5 % each way at every corner (5.53 % up and 6.75 % down at fast_cold), with the mid code at 48.8 % for a 47.5 % input at typical. An ideal capacitor was also tried and dropped because `cscale` runs with the transistor corner and widens the spread.

## Runs

Scratch sweeps of codes -15, -1, 0, 1 and +15 at typical, slow_hot and fast_cold with the sizes above, each with the 47 % input chain and the serializer load of the check bench.
