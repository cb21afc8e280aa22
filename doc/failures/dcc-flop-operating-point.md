# Serializer load flip-flops gave no operating point at -40 C

## What failed

The first corrector deck with eight DFFHQNx1 cells on `out` stopped at fast_cold before the transient started. Gmin stepping, source stepping and the transient operating point all failed, and every internal node of the flip-flops read NaN. The same deck ran at typical and slow_hot. A deck holding one flip-flop with CLK and D at ground failed in the same way at -40 C for tt and ff models, and ran at -20 C and above.

## Cause

Some node of the flip-flop has no conducting path at the DC solution at -40 C, and the solver does not recover from it. Adding gmin of 1e-10 or a shunt on every node cures it. The kit inverters alone were never affected.

## Fix

The corrector bench sets `.options rshunt=1e9`. A 1 Gohm shunt draws under a nanoampere at 0.735 V on each node, which is far below any current that the figures rest on.

A second problem was the run time. With the extracted resistor trees of the kit (pieces down to 10 microohm) one 2.3 ns point took about a minute of CPU. The bench now merges each extracted net into one node with its total capacitance and its coupling capacitors kept. An INVx1 driving 1 fF then switches within 0.1 ps of the full extracted cell (26.58 ps against 26.62 ps at typical).

## Runs

Scratch decks for the flip-flop alone and for the corrector with the serializer load, at fast_cold and at tt with `.temp -40`.
