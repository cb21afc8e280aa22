# Bias and pump on degenerated mirrors

## What was needed

The matched bias and pump had to keep their rows with at most 60 transistors in `bias` and 110 in `cp`, because the deep stacks cost too much CPU in every transient deck (failure note "Deep-stack bias and pump too slow for the transient decks").

## Design

Every mirror copies through an ideal source resistor with 60 mV to 0.2 V across it, so a threshold error moves its current by that error over I R + 1 / (gm / I). The core pair and npref cannot use degeneration, and they stay stacks (8 and 5 deep). The core runs at 20 uA as two copies of the first build's core, which halves the depth that its pair needs. The Bias note, section Matching, gives the sizes.

## Attempts

All are `pump` bench runs (scratch, one core each), schematic.

- Single devices everywhere except the core pair and the header stacks: 59 and 74 transistors. The sigmas were met at typical and fast_cold (pump 2.34% and 2.63%, header 1.06% and 2.28%), and the bench took 23.6 and 46.2 CPU-s. Icp R1 / vdd missed at every corner. At typical the reference amplifier, a single stage of single devices, had a gain of about 4 and held `rref` 44 mV above its tap.
- The pair two deep, with a resistor that lifts the diode side's drain to the output's level: the offset fell to 2 mV at typical, but at slow_hot the output could not rise to the 0.45 V that the lvt reference PMOS needs and `rref` sat 94 mV above the tap (Icp R1 / vdd 32.5% high). An lvt pair in place of slvt left it 89 mV above (30.8%).
- An rvt pair and 0.2 V across the reference's source resistors brought slow_hot to 19 mV of offset, and rvt reference devices, which lower the gate further, to 4.0 mV. The pump's own ratio Icp / ibias_cp then rose by 7% from typical to slow_hot (3.10 to 3.33). Its single devices' drains sat 0.1 to 0.15 V apart from their diodes' drains.
- Every pump mirror two deep, at twice the fins: the pump current's sigma fell to 1.68% at typical, but the drift stayed at 7% (3.05 to 3.27). The resistor drops showed the segments within 2% of their diode, and the rest is leakage of the segments that are off at 125 C, about 1 uA at code 3 on the source side and 2 uA on the sink side.
- rvt source devices took the drift to 5.3% (3.02 to 3.18). The slvt sinks stay, because lvt ones would need more gate voltage than the error amplifier gives at vctrl = 0.15 V.

- At slow and cold (`--corner slow_hot --at temp=-40`) the start-up deck reads the header current 2.7% below its operating point at 0.8 us, against 2%. vbh sits 2.2 mV above href there and recovers through the filter's 10 us. A start leg that copies npref and nnref exactly (npref four deep of 32, the sink three deep of 96) gave the same 2.7%, with header sigmas of 1.11% at typical and 2.39% at fast_cold, and was not kept.

## Result

The sizes of commit 3f4a1b5, with `rref` trimmed to 28.45 k to centre Icp R1 / vdd at -3.59%, +3.27% and -4.88% at typical, slow_hot and fast_cold. Pump current sigma 1.62%, 1.49%, 1.63%, header current sigma 1.06%, 0.45%, 2.28%, and the bench takes 21.5, 17.4 and 26.9 CPU-s. The residual spread of Icp R1 / vdd over the corners (8%, against 1.1% for the stacked build) leaves little margin at the crossings. At slow and cold it is -6.38% and at fast and hot at 0.665 V +5.85% (`pump` bench at the crossings, scratch runs), so a trim of `rref` cannot bring both inside 6% with margin. The off segments' leakage and the amplifier's offset at 125 C are the two parts to attack next.
