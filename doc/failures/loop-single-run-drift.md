# Drift of the single transistor run

## What failed

When the loop bench's pair of ten-cycle transistor runs became one run at +50 ps, the first form measured the run against the model's response to a step of the run's own first error, and took the slope of the residual as the drift for the project row `loop_drift`. A review of that form (design review, cases P1 to P6) worked cases by hand from the typical records:

- a loop with half the gain behind a preset 0.035 to 0.07% fast passes every limit, because over ten cycles a frequency offset and a gain error look alike;
- a dead pump behind a preset 0.09 to 0.12% fast passes the correction row;
- the residual's slope flags a healthy loop whose model gap grows evenly to 9%, and can hide a drift of 1 ps a cycle behind a gap of opposite slope.

On the 5a30d01 records that form read 0.24 ps a cycle at fast_cold, almost all of it the model's own gap, where the pair's half sum had drifted 0.055.

## Cause

One record holds the response and the preset's frequency error together, and the second run that used to separate them was gone.

## Fix

The preset is measured on the whole oscillator at the preset voltage itself (a Newton step and, while more than 0.25 ps a cycle is left, a secant, up to three points), and its feedback period less the reference period is the drift that `loop_drift` holds. The model of the transistor run takes that drift as a frequency offset (`loop_response.drift_response`) and is scaled by the applied step. `tests/test_step_response.py` covers the halved gain behind a fast preset, the dead pump and the drift left out or of the wrong sign. The clean-clone run at 69a6097 gave drifts of 0.036, 0.011 and 0.024 ps a cycle and model errors of 7.0, 7.5 and 7.2% at typical, slow_hot and fast_cold.

## Runs

Scratch `signoff sim` runs of the loop bench at 2137cd9 (first form), the measurement of the 5a30d01 clean-clone records, and the clean-clone run at 69a6097.
