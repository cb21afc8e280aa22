# Detector-and-pump seed deck found no operating point at fast_cold

## What failed

The `pfdcp` bench stopped at fast_cold on the first run of seed 6. Dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and the transient operating point ended with "Timestep too small; initial timepoint: trouble with node start". The bench then repeated the deck with largest steps of 20 and 5 ps, which cannot mend an operating point. The same deck run by hand with signoff's header and `.spiceinit` failed in the same way.

## Cause

No detector-and-pump deck reached its operating point by plain Newton from all nodes at zero. The first decks of all ten seeds at typical and at fast_cold needed gmin stepping. At that starting point `cal` and its complement are both at zero, so the pass gates to `amp_in` are off and the amplifier's input floats, the detector's latches have no defined state, and the internal drain and thermal nodes of many BSIM-CMG devices are nearly without conductance. Which homotopy gets through depends on small details, so seed 6 at -40 C was the case where all three failed. `start` is not the cause. It is the node with the largest error once the failed transient operating point has cut its step to 1e-23 s.

Seed 6 at fast_cold reached an operating point after almost any small change, as the table shows. Only a guess of every node let plain Newton converge.

| Variant of seed 6's first deck at fast_cold | Operating point |
|---|---|
| as in the bench | failed |
| no mismatch | gmin stepping |
| mismatch in one block only (each of `pfd`, `cp`, `cp_amp`, `bias`, `ring` in turn) | gmin stepping |
| no `.ic` on the filter | gmin stepping |
| default sparse solver instead of KLU | gmin stepping |
| `.nodeset` of the control nodes, or of `dump` and `amp_in` | gmin stepping |
| `.nodeset` of the bias nodes from the deck without mismatch | failed |
| `.nodeset` of every node from the deck without mismatch | plain Newton |

## Fix

The bench first solves the operating point of the same deck without mismatch (`nominal.sp`, about 2.5 s of CPU). `altone.nodeset` turns its node voltages into `.nodeset` lines (`guess.spice`, 186 nodes), and every seed deck includes them. Mismatch moves the nodes by a few mV, so plain Newton converges from the guess without gmin or source stepping. The guess only starts Newton, and each deck still finds the operating point of its own seeded circuit. The bench checks that the guess holds the detector cleared (up and dn low), because the latches can also hold a pulse at DC and the first cycle of each run is measured. A deck that finds no operating point now stops the bench at once instead of being repeated with smaller steps.

With the guess, none of the seed decks (20 to 24 a run) at the three corners and the two crossings needed gmin stepping, and the operating point costs about 0.1 s of CPU instead of 1.5 s. The deck without mismatch still needs gmin stepping. It is one deck a corner, and a failure there stops the bench with its own message.

## Runs

Seed 6's first deck from the `pfdcp` run at fast_cold (commit b4a2339), by hand in a scratch folder with signoff's header and `.spiceinit`, with a 2 ps transient for the operating point alone. The `pfdcp` bench with the fix at typical, slow_hot, fast_cold and at the two crossings (doc/pump.md).
