# Logic bench read X on the band and cal_fail

## What failed

The first run of the cocotb cases against the logic stopped every case. In `band_target_0p3_above_band_5` the band read `X100` at 1.39 us and cal_fail read X at 4.86 us, so the stand-ins could not follow the logic.

## Cause

The harness declared `reset` as 1 from time zero. The Gray counter on fb_clk takes the raw reset asynchronously, and fb_clk does not toggle while `start` holds the ring, so the counter never saw a reset edge and stayed at X. The X reached the band search through the edge count.

The logic is not at fault. A reset that rises from power-up or from a low level gives the flops their edge, and the reset test starts `reset` at X for that reason.

## Fix

- `reset` in the harness starts at X, so the first case raises it with an edge, as every later case does from 0.
- Every value the stand-ins read goes through a check that names the signal and its bits when they hold X or Z, and a stand-in that stops records the reason as a failed check.

## Runs

- `tb/logic/run.py` on `band_target_0p3_above_band_5`, harness with `reset = 1'b1`: `plant_controls = 0100X100000010000 holds X or Z` at 1391.8 ns.
- The same case after the fix: 10 checks, none failed.
