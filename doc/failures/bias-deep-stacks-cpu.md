# Deep-stack bias and pump too slow for the transient decks

## What failed

The first matched bias and pump met their sigmas with stacks of up to 16 series devices. `bias` grew from 41 to 192 transistors and `cp` from 104 to 169, and every transient deck that holds them paid for it at every time step. Measured at typical, one core each at the same moment, against the bias and pump of commit 8281d9e:

| Deck | before the stacks (CPU-s) | with the stacks (CPU-s) |
|---|---|---|
| model and loop ring point | 6.6 | 14.8 |
| loop bench, 9 ns whole-oscillator point | 70 to 80 | 100 |
| pfdcp seed decks | | about 40% slower |

The `pump` bench took 548 CPU-s over the three corners against its line of 180 (failure note "Pump bench over its CPU line"). The two-core CI run was already at 100 of its 120 minutes, so the stacks could not be kept.

## Cause

Each stack of k devices adds k - 1 internal nodes and k device evaluations at every time step, and the stacks were deep because a plain mirror needs about 500 fins of area at the first build's densities to reach 1% at its gm/I.

## Attempt

Stacks of 8 and 16 at the first build's densities, with the sizes of commit 1b4c44e. Pump current sigma 2.62%, 2.17% and 2.96%, header current sigma 1.43%, 0.59% and 3.21% at typical, slow_hot and fast_cold (`pump` bench at 7a903f0 and 7301e32).

## Fix

The bias and pump on degenerated mirrors (failure note "Bias and pump on degenerated mirrors"), 59 and 89 transistors.
