# Closed loop

The loop bench (`benches/loop.tcl`, bench `loop`) runs the whole transistor PLL at one corner: bias, detector, pump, amplifier, filter, oscillator, divider and corrector, wired by `blocks/altone.sp`. Nothing between the blocks is ideal. The reference comes from a pulse source with 20 ps edges through a kit INVx2 and INVx1, the static controls come from kit tie cells, the band bits from kit INVx3 drivers, and `clk_out` drives eight DFFHQNx1 clock pins and 10 fF. The kit cells are taken from the kit netlist with each extracted net lumped into one node, which keeps the cell's capacitance and drops resistors of a few milliohms that stall the step control.

## Presets

The bench measures what it needs at its own corner before it closes the loop.

1. The oscillator, divider and corrector run with vctrl from a source. A binary search over the band code at vmid, followed by the nearer neighbour, picks the band as the calibration will.
2. Two secant steps from vmid find the lock voltage for 4.8 GHz in that band. Kvco is the slope of the last pair.
3. A 9 ns run at the lock voltage gives the first full-count feedback edge and the delay of the reference buffer.

The loop deck then starts with the band code, N = 16 (p = 10000), Icp code 3 (30 uA), the corrector at its mid code (code_up<3:0> and code_dn<3:0> both 0000), `cal` and `start` low, and the filter nodes and `dump` at the lock voltage. The ring gets its start state through `.ic`. The first reference edge reaches the detector 100 ps ahead of the first full-count feedback edge, so the loop starts with a 100 ps phase error and no frequency error.

## Figures

| Figure | Definition |
|---|---|
| locked_cycles | consecutive final reference cycles in lock; a cycle is in lock when it holds exactly one feedback edge within half a period of the reference edge and its phase error lies within 10 ps of the static error |
| phase_error_ps | static phase error, the mean over the last 8 cycles of the feedback edge less the reference edge at the detector inputs (positive: feedback late) |
| first_error_ps | phase error of the first cycle |
| power_mw | mean power of the PLL supply over the last 30 reference cycles, corrector and its load drive included (the kit cells and the serializer flip-flops have their own supply) |
| vctrl_final_v | mean vctrl over the last 10 cycles |
| band, vctrl_lock_v, kvco_ghz_per_v | the presets and the oscillator gain at the corner |
| oscillator_cpu_s, loop_cpu_s | ngspice CPU time of the preset runs and of the loop run |
| step_retries | runs repeated with a smaller largest step (see the tie-cell failure note) |

The edge, phase-error, lock and power arithmetic is in `model/altone/measure.py`, with its tests in `tests/test_measure.py`.

## Results

No whole run has been recorded here yet. `signoff run` prints every figure above at each corner.

A 30 ns scratch run at typical (`ALTONE_LOOP_STOP=30e-9`, a 3 ps step, and both trim words of the corrector at 1000 rather than the mid code) gave these edges, schematic:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| phase error (ps) | 79 | 72 | 63 | 53 | 44 | 36 | 28 | 22 | 17 |

The first error was 79 ps, not 100 ps, because that run did not yet take off the delay of the reference buffer. The band search picked band 4, the lock voltage was 0.2936 V and the slope of the last secant step was -2.4 GHz/V. The PLL supply drew 1.48 mW averaged over the 30 ns.

`ALTONE_LOOP_STOP` sets the simulated time of the loop run for such short checks. Sign-off runs leave it unset (240 ns).

## CPU time

The loop holds about 830 BSIM-CMG devices. With a 3 ps largest step it cost about 14.5 s of CPU for each nanosecond of simulated time at typical, and the 2 ps step that the time-step failure forced costs about 1.4 times that, so the whole run takes over an hour a corner. The bench prints its own CPU time as `oscillator_cpu_s` and `loop_cpu_s`, and the bench entry allows 110 minutes a corner. Three runs of the loop at 2 ps, one a corner, were stopped by the earlier 60-minute limit after 51 minutes of CPU each. This is over the 30 minutes a corner that the sign-off run aims at. The specification's two-run form (a behavioural oscillator and divider fitted at the corner for the settling, and ten reference cycles on transistors started in lock) is not built yet and stands in the pending list. Until it is, every corner runs the whole transistor loop.

## Behavioural loop

`benches/loop_behavioural.sp` closed the loop first with XSPICE flip-flops for the detector, a B-source pump and oscillator, and the real filter. It fixed the sign (UP sinks, so a leading reference lowers vctrl with a negative Kvco) and the settling of the 100 ps step. With Kvco of -2 GHz/V the error falls through zero at about 60 ns, undershoots to -13.6 ps and settles to -1 ps, and 99 of 150 cycles are in lock by the definition above. The transistor blocks then went in together, and the failures that this caused are in `doc/failures/` (the loop operating point and the tie-cell time step).
