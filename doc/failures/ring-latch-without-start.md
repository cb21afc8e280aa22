# Ring stays latched without the start pulse

## What failed

Started from the common-mode latch (stages 0 and 2 high on both sides, stages 1 and 3 low) with `start` never asserted, the ring does not oscillate. At the 4.8 GHz point the swing of outp2 over the last nanosecond of the run is below 10 uV at every corner, so the latch is a stable state of the circuit.

## Cause

Seen single-ended, the ring is one loop of eight inverters, and an even loop has a static solution. The cross-coupled keepers are a quarter of the inverter strength, so they cannot pull the two sides of a stage apart against the inverters driving both sides the same way.

## Fix

`start` must be asserted while the supply and bias come up and then released. While it is high, `nstart_dn` pulls outp0 to vss and `nstart_up` lifts outn0 to vv. Both have full-supply gates, so they win over the stacked stage 0 inverters, and the ring holds a defined static state. On release it oscillates at once. Stronger keepers would also break the latch but would cost range and current, so they were not used.

## Runs

`benches/osc.tcl`, deck `start.sp`, at typical, slow_hot and fast_cold (band and vctrl of the 4.8 GHz point). The first run starts from the latch with `start` high for 200 ps and then released, and prints `started_ghz`. The second run starts from the same latch with `start` low and prints `unstarted_swing_v`.
