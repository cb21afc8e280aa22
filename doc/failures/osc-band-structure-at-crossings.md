# Band structure against osc_low at fast and hot

## What failed

At fast transistors, 125 C, 0.665 V and R and C at 0.8 the slowest band (band 15 at 0.40 V) runs at 3.81 GHz, and osc_low asks for at most 3.3 GHz. Three header references did not hold the ring current (see the note on the header reference at the crossings), so we tried two changes of the band structure instead.

## Cause

The measured band curve at typical follows f = f0 / (1 + n Cu / C0) closely, with Cu / C0 = 0.050 for the 88-fin unit (band 0 at 0.15 V is 6.41 GHz, band 1 is 6.11 GHz and band 15 is 3.69 GHz, so 1 + 15 Cu / C0 = 1.74). C0 holds the ring's own capacitance and the off-state capacitance of all 15 units, about 0.55 of the switched step each. Every change that adds range therefore has two costs:

- a larger step at band 0, where the worst overlap lies at every case;
- a larger C0, because each added fin also adds off-state capacitance, which slows band 0 and takes the top of the range at slow and cold below 4.9 GHz.

## What we tried

Attempt 4 gave the upper bits more than binary weight (88, 180, 370 and 758 fins), so that each step grows with the load and no step is relatively larger than the step from band 0 to band 1. With binary codes this adds only about 6% of switched capacitance (15.9 units in place of 15), because the step of the lowest bit stays one unit at every code.

Attempt 5 scaled the unit by 1.6 (141, 282, 563 and 1126 fins), which is the step that a linear bank needs for 3.3 GHz at fast and hot.

| Attempt | fast and hot, band 15 at 0.40 V (GHz) | slow and cold, band 0 at 0.15 V (GHz) | fast and hot, bands 0 and 1 | slow, R and C 0.8, bands 0 and 1 |
|---|---|---|---|---|
| as built | 3.81 | 4.99 | 19.5% overlap | -10.6% overlap |
| 4, non-binary weights | 3.67 | 4.86 | not run | not run |
| 5, unit times 1.6 | 2.74 | 3.92 | 5.19 to 5.54 and 5.54 to 5.91 GHz, no overlap | 4.51 to 4.68 and 4.74 to 4.91 GHz, a gap |

Attempt 4 moves the bottom by 4% and already costs osc_high at slow and cold. Attempt 5 reaches osc_low but loses osc_high at slow and cold by 1 GHz and the overlap at both crossings.

## Status

Not fixed. A ladder whose steps grow in proportion to the load needs decoded (thermometer) segments, not four binary-weighted bits. It would also need about 40% more switched fins than the linear bank, and their off-state capacitance slows band 0, which keeps only 2% above 4.9 GHz at slow and cold. The range has to come from a ring current that holds over the crossings, or from a fifth band bit in the band search.

## Runs

Scratch decks of the `vco` level, the bias block and the kit drivers with each load bank, one transient a band at 0.40 V and then 0.15 V (settling and measure as in `benches/osc.tcl`, 1.5 ps step), schematic. Attempt 4 ran bands 7, 8 and 15 at fast and hot and band 0 at slow and cold. Attempt 5 ran bands 0, 1 and 15 at fast and hot, band 0 at slow and cold, and bands 0 and 1 with slow transistors and R and C at 0.8. The as-built row is from the oscillator notes.
