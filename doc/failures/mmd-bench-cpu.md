# mmd bench held to a 5.2 ps step when made cheaper

## What failed

To bring the two divider benches from 58 CPU-minutes towards the plan's 16, we tried again to raise the largest step, this time with a cheaper input drive. None of these runs went through:

| Deck | Corner | Largest step | Stop |
|---|---|---|---|
| ideal 10 ps pulse straight into `clk`, no clock inverters | typical | 10.4 ps | 232 ps, node `d0` (a word inverter) |
| tanh-of-sine source into one INVx3 | typical | 6.9 ps, 10.4 ps | 255 and 573 ps, node `clk` |
| the same with `chgtol=1e-17`, so that truncation error sets the step | typical | 10.4 ps, 20 ps | 241 and 260 ps, node `clk` |
| the same with `itl4=60`, or with gear | typical | 6.9 ps, 10.4 ps | 257 to 880 ps, node `clk` |
| source phase and sharpness read from PWL nodes | typical | 5.2 ps | 359 ps, node `source` |
| tanh-of-sine source into one INVx3 | fast_cold | 5.2 ps | 1.30 ns, node `clk` |

At fast_cold the 5.2 ps step also stopped within the first 0.9 ns with gear, with `chgtol=1e-17`, with `xmu=0.2`, with a 10 ps source edge, with the coupling capacitors of the kit cells left out, and with the source driving `clk` directly (node `fb`). Breakpoints every 2.6 ps over the first 4 ns carried the run to 4.11 ns, where it stopped just after they ended.

`.options bypass=1` gave exactly the same 8353 Newton iterations on the start-up deck, so the OSDI devices are evaluated at every iteration whatever their bias does.

## Cause

The Newton solve fails at every step down to 1e-23 s once it has failed at the full step. In the OSDI load of ngspice the devices read their terminal voltages from the last Newton iterate, also on the first iteration of a retried time point, where the built-in devices start from predicted voltages. We read this as the likely cause: a solve that diverges at a large step leaves its voltages behind, and every retry starts from them. The run cannot pass this point from the deck, and we did not take it further.

## What we kept

- The largest step stays at 5.2 ps. A run that stops is repeated with 0.6 times its step, at most twice. At fast_cold both parts stop in the first few ns at 5.2 ps and run through at 3.12 ps. The sequence deck at fast_cold with a 4.16 ps step stopped at 3.69 ns, so no step between the two is kept.
- The CPU was cut without a larger step. The smooth clock source has no corners, so the step no longer restarts at every clock edge, and with the looser Newton tolerances the two take 29% of the iterations off. On the 42-cycle start-up deck at typical (8.95 ns) we measured:

| Deck | Time points | Newton iterations |
|---|---|---|
| 15 ps pulse through INVx1, INVx2 and INVx3, as before | 2237 | 8353 |
| tanh-of-sine source into INVx3 | 1745 | 6921 |
| the same with `reltol=1e-2 vntol=1e-4 abstol=1e-9` | 1745 | 5971 |
| the same with `vntol=1e-3 abstol=1e-8` | 1745 | 5684 |
| gear with `reltol=1e-2 vntol=1e-4 abstol=1e-9` | 1736 | 5886 |

Once the divider was counting, the delay from `clk` to `fb` moved by less than 0.1 ps between the first three rows. The bench uses the third row. The start-up run itself was dropped, and the remaining savings come from playing each part in one deck.
