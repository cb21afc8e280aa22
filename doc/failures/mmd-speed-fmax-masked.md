# mmd bench reported 9 GHz with N = 15 failing there

## What failed

The earlier stream part kept one pass flag for each speed deck, so each frequency had two entries, one for N = 16 and one for N = 15. It sorted them by frequency and took the last frequency reached before the first failed entry. At 9 GHz the N = 16 entry came first, so `fmax_ok_ghz` was set to 9 before the failed N = 15 entry stopped the loop. The clean-clone CI run at 6ea9786 printed 9 GHz at slow_hot, where N = 15 does not count right at 9 GHz, as below.

The bench in one deck keeps one flag a frequency and showed the miss at slow_hot: at 9 GHz every count at N = 15 was 14, while N = 16 and the 7 GHz point counted right (`fmax_ok_ghz = 7`). The first cell does not swallow its extra input period there.

## Check

Hand decks at slow_hot, 9 GHz, with N = 15 held from power-up, counted 14 in every period in each of these forms:

- the earlier speed deck: a 15 ps pulse through INVx1, INVx2 and INVx3, p from kit inverters, default tolerances;
- the same clock with p from the register;
- the present clock source into INVx3, with the present tolerances and with the default ones.

The miss therefore belongs to the divider, not to the drive or the tolerances. The count flip-flop's three-high stack is sized for 7 GHz, and 9 GHz lies above the oscillator's fastest band at any corner, so the `mmd_speed` row (at least 7 GHz) is met.

## Fix

The highest passing frequency is found by `highest_passing` in `altone.divider`, which passes a frequency only if every entry for it passed. A unit test holds the case of a passed and a failed entry at one frequency, in both orders.
