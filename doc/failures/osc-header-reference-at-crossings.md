# Header reference against the crossings

## What failed

The ring's header mirrors the constant-gm core, so its current follows the resistors as well as the process and temperature. At the corners these effects cancel, because R and C are high where the transistors are hot. At the crossings they add. The oscillator supply current at vmid in band 0 spreads from 0.97 mA (slow and cold) to 2.43 mA (fast and hot at 0.665 V), against 1.63 mA at typical, and the top and bottom of the range follow it.

| Case | Top (band 0, 0.15 V) GHz | Bottom (band 15, 0.40 V) GHz |
|---|---|---|
| typical | 6.13 | 3.09 |
| slow and cold | 4.86 | 2.32 |
| fast and hot, 0.665 V | 7.00 | 3.71 |
| slow, R and C at 0.8 | 5.95 | 3.66 |
| fast, R and C at 1.2 | 6.19 | 2.33 |

Note that the slow-transistor crossing with R and C at 0.8 also misses osc_low. The design review did not run that case.

## What we tried

We replaced the header reference in scratch decks by ideal sinks to find the current law that the ring needs.

- A constant 40 uA reference, independent of R. The top band reaches 5.27 GHz at slow_hot and 7.00 GHz at fast_cold, and the bottom band stays between 2.91 and 3.11 GHz at the corners. This would cover the range everywhere.
- A reference that follows 1/R. The top band falls to 4.97 GHz at slow_hot and exceeds 7.09 GHz at fast_cold already at vmid. Any reference built on a resistor gives a current ratio of 1.5 between two cases that share the transistors but not the passives, and the ring turns that into about 1.28 in frequency.

We then measured three transistor references over the seven cases with operating points. None of them holds its current within the 15% that the ring can absorb.

| Reference | slow and cold | slow_hot | fast_cold | fast and hot, 0.665 V |
|---|---|---|---|---|
| constant-gm core (as built) | 0.60 | 1.09 | 1.06 | 1.68 |
| VGS over R, threshold referenced | 0.78 | 0.77 | 1.33 | 1.14 |
| beta multiplier in weak inversion (PTAT over R) | 0.65 | 0.95 | 1.16 | 1.49 |
| VGS over a triode MOS resistor | 0.73 | 0.67 | 1.49 | 1.06 |

The figures are the reference current over its typical value. The MOS resistor removes R but makes the current follow the transistors' strength, which is the wrong direction for the ring.

## Status

Not fixed. The capped fine branch (see the note on the fine header) mends the top of the range at slow and cold and the overlap at fast and hot, but osc_low still fails at fast and hot at 0.665 V (3.81 GHz) and with slow transistors and R and C at 0.8 (3.72 GHz). A reference that holds the header current within about 15% without following R is still needed. A current built as a ratio of two references with different R exponents is the next candidate.

## Runs

Scratch decks of the ring, load banks, buffer and bias with the window stepped in one transient (2 ps step), bands 0, 1 and 15, at the three corners and the four crossings, schematic. Reference currents from operating points of the bare reference circuits at the same seven cases.
