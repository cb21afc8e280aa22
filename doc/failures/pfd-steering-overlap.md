# Sink branch broke before it made

## What failed

With balanced output drivers the detector's upb fell 2.3 ps before up rose at typical. Both NMOS steering switches were then partly off for a moment, the sink node sagged, and it took charge from out when it reconnected. At zero skew the pump delivered -0.25 fC a cycle, which puts the lock point at about -9 ps.

## Cause

upb passes one inverter and a pass gate and up passes two inverters, so the upb edge led. The PMOS pair happened to overlap the right way, so only the sink branch lost its current.

## Fix

The final drivers are skewed: up and upb pull up with 4 fins and down with 2, and dn and dnb the reverse. Each steering pair now crosses with both switches on, at both ends of the pulse. The charge at zero skew fell to -0.17 fC a cycle (about -6 ps).

## Runs

Detector deck with 8-fin switch loads at typical, slow_hot and fast_cold, and `benches/pfdcp_check.sp` at typical before and after the change (the first with the earlier pump, which matches within 1% at vmid).
