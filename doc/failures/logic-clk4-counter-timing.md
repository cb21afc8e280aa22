# clk4 counter at the edge of its period

## What failed

The first gain calibration counter was a plain 12-bit binary counter on clk4. clk4 reaches 1.8 GHz (555 ps) at the fast corner, and the counter's carry chain left almost nothing of that period at the slow libraries. The ref_clk domain had the same problem to a smaller degree, on the path from the tone select bit through the register mux into the tone generator.

## Cause

A 12-bit increment is seven gate levels after synthesis. The tone select bit drives the mux of every tone setting, and its fanout adds to a tone generator path that is already the longest in the logic.

## Fix

- The counter is three 4-bit nibbles, and each nibble steps one clk4 cycle after a registered carry from the nibble below. The count is read 8 reference cycles after the enable falls, long after the last carry has landed.
- The selected tone settings are registered before the tone generator, and the generator is held for the cycle in which new settings arrive.

## Runs

Yosys synthesis of the top to the ASAP7 RVT slow libraries, then OpenROAD with global placement only, `repair_design` and `repair_timing` at a 5 % late derate, with ref_clk at 3334 ps, fb_clk at 1500 ps and clk4 at 555 ps as asynchronous groups. This is a check ahead of the stock flow, not the flow itself.

| Version | clk4 slack | ref_clk slack |
|---|---|---|
| plain 12-bit counter, tone settings through the mux | 1.2 ps | -7.9 ps |
| nibbles with registered carries, registered tone settings | 269 ps | 7.7 ps |

`tb/clk4_counter_tb.sv` checks the counter in Icarus over 40 pseudo-random windows of 1 to 3000 clk4 edges at 1.8 GHz, with no miscount (run by `tests/test_rtl_lint.py`).
