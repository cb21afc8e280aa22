# Oscillator bench stopped on a tiny time step

## What failed

The first oscillator sweep, with band bits and `start` driven by the kit's extracted inverters and a 4 ps largest step, stopped at typical, band 0, 0.275 V, with "Timestep too small" at 0.33 ns on the drain node of the inverter driving b0. With the band bits on ideal sources it stopped in the same way at 0.69 ns on the drain node of the inverter driving `start`. A 2 ps step cured typical and slow_hot, but at fast_cold two points (bands 1 and 2 at 0.15 V) still stopped on the b0 driver. With the kit's schematic netlists as drivers, bands 1 and 3 at 0.15 V stopped at fast_cold on b0 itself, and with 1 pF on each bit line bands 0 and 2 at 0.15 V still did.

## Cause

Both nets are coupled to the ring nodes, b0 through the channels of the load devices and `start` through the gates of the start devices, and both are driven by a kit cell whose extracted network holds resistors of a few hundredths of an ohm. With the extracted drivers and a 4 ps step, each of these failed on its own: a 1 pF capacitor on every band bit, a 100 ohm resistor in series with the start driver, reltol 1e-4 and xmu 0.4. Scratch decks that drove these nets from ideal sources never stopped.

## Fix

- Band bits and `start` do not move during a measurement, so the bench drives them with the kit's schematic netlists of the same cells (asap7sc7p5t_28_R.cdl), which have no extracted network.
- Each load bank places 125 fF on each of its bits, so every bit line carries 1 pF at the oscillator and stays a quiet AC ground. With a 2 ps step this cured the first fast_cold points but not all of them.
- The bench limits the step to 1.5 ps (more than 90 steps in the shortest period). With the two changes above, this runs every point at every corner. Extracted drivers with a 1 ps step also ran at the typical point, at about twice the CPU time.
- To save CPU the sweep decks now run at 2 ps, and a deck that stops on a tiny time step is run again at 1.5 ps. At fast_cold bands 2 and 4 stop on b0 after the vctrl step and are repeated. Against the bench at 1.5 ps the frequencies at typical, slow_hot, fast_cold and slow and cold moved by less than 0.05%, and the bench took 12 to 20% less CPU. The start deck stays at 1.5 ps.

## Runs

`sweep.sp` of `benches/osc.tcl` at typical (band 0, 0.275 V) and at fast_cold (bands 0, 2 and 3, 0.15 V), with each of the variants above, and then the whole bench at the three corners.
