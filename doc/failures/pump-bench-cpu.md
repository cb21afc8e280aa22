# Pump bench over its CPU line

## What failed

With the stacked bias and pump the `pump` bench takes about 110 s of CPU at typical, against a line of 3 CPU-minutes over the three corners. The code and window sweep deck alone took 69 s at typical and about 130 s at fast_cold, because each of its 17 operating points goes through gmin stepping.

## Cause

The pump's short switch (`nshort_n`, `nshort_p`) sits between `dump` and `out`, which the deck holds at the same voltage, so its internal nodes leave the matrix singular and plain Newton gives up at every point. The stacks raised the device count from about 180 to about 400, and each point's stepping costs in proportion.

## Attempts

- The seed run's operating point as a `.nodeset` guess for every deck: slower, 131 s for the code deck at fast_cold.
- The 16 codes as one DC sweep of a code source through behavioural bit sources, so that each point starts from the last: 100 s at typical against 69 s.
- The older gmin stepping (`gminsteps=50`), which then falls back to source stepping: 2.3 s a point at fast_cold against 4.8 s, and about half at typical. It is kept.

## Fix

Partly made by the older stepping. A deck that holds `dump` through the amplifier instead of a second source, or a short switch that leaves the matrix regular, is the next step.

At commit 7a903f0 the bench took 81.4, 64.0 and 402.9 CPU-s at typical, slow_hot and fast_cold (fast_cold at 7301e32), with two runs sharing each core. At fast_cold the start-up deck stalls at 5 ns and 1 ns steps and passes only at 0.2 ns, which alone costs about 47 s.

## Runs

`signoff sim signoff/altone.toml pump` at typical and fast_cold (commits 7d4f0d7 and c68f77b), and scratch copies of the code deck.

With the degenerated bias and pump of commit 3f4a1b5 (148 transistors against about 360) the bench takes 21.5, 17.4 and 26.9 CPU-s at typical, slow_hot and fast_cold, 65.8 over the three corners.
