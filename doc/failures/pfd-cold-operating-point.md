# No operating point for the detector at -40 C

## What failed

The detector alone, and every deck that holds it, stopped before the transient at fast_cold with "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed" and then "Transient op failed, timestep too small". typical at 25 C was fine, and typical process at -40 C failed the same way, so the cause is the temperature.

## Cause

The detector holds six cross-coupled NAND latches. At -40 C their off devices leak so little that the latch nodes have almost no conductance to either rail while the solver steps gmin and the sources, and the Newton iterations do not converge.

## Fix

The decks set `.options rshunt=1e9`, a 1 GOhm resistor from every node to ground. The operating point then converges at every corner. The shunt draws at most 0.7 nA a node. On vbh it lowers the voltage by about 0.2 mV through the 500 k filter resistor, which we accept. `rshunt=1e12`, a larger gmin, abstol and gmin or source step counts did not help.

## Runs

Scratch detector deck at fast_cold, and the detector alone at ff and tt process with `.temp` -40, 0 and 25.
