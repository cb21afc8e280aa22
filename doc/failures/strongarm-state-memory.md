# Comparator repeated its last decision

## What failed

In the first comparator the latch nodes drove the NAND SR latch directly, through the output swap gates. With the comparator alone and the input stepping between +300 uV and -300 uV at every clock, all eight decisions at typical came out the same (`outp` low). In the corrector runs, code t = +2 gave `sense` 4.3 mV below `ref` and the comparator still set `cmpp` with swap low.

## Cause

The input capacitance of a NAND input depends on the state the latch holds. The input whose NAND output is low has an inverted channel under its gate, while the other sees a device whose source floats. The latch node on the heavier side fell more slowly, so the StrongARM was pushed toward the decision already stored, by far more than a few hundred microvolts.

## Fix

A 1-fin inverter now buffers each latch node, and a NOR SR latch takes the buffered, active-high set and reset. Both inverters sit in the same state during precharge, so the latch nodes see equal loads at the start of every evaluation. The same deck then gives all eight decisions right, and `outp` settles 50 ps after the rising edge of `clk`.

## Runs

`resolution.sp` of the first hand-run corrector check at typical (that driver has since given way to the `dcc` bench), and the decision runs `up2_swap0.sp` and `up3_swap1.sp` of the same check.
