"""Lock of the whole transistor loop after a phase step, against the model's response to the same step."""

import sys

import numpy as np

from altone import loopcheck, measure, step_response

TAIL_CYCLES = 16


def tail_slope(errors, cycles=TAIL_CYCLES):
    """Least-squares slope of the error over the last cycles, in s a reference cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or not np.all(np.isfinite(errors[-cycles:])):
        raise measure.MeasureError(f"the last {cycles} cycles do not all hold a feedback edge")
    return float(np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0])


def figures(waves, vdd, step, drift, icp, kvco, rscale, cscale):
    """Lock figures of one run whose reference edge leads the first full-count feedback edge by step.

    The loop's rest is the run's own settled error, so the step about the rest is step less that
    error, and the model answers that step with the preset's drift. Returns the figures and the
    record of reference edges, errors, response and model, cycle by cycle.
    """
    lock, reference, errors = loopcheck.figures(waves, vdd, step)
    rest = lock["phase_error_ps"] * 1e-12
    result = step_response.figures(waves, vdd, step - rest, rest, drift, icp, kvco, rscale, cscale)

    # the same cycles, cycle by cycle
    _, counts = measure.phase_errors(reference, step_response.edges(waves, vdd)["fb"], 1 / loopcheck.REFERENCE)
    response, model = step_response.responses(errors, counts, step - rest, rest, drift, icp, kvco, rscale, cscale)
    cycles = response.size
    record = np.column_stack([reference[:cycles], errors[:cycles], response, model])
    return {
        "locked_cycles": lock["locked_cycles"],
        "reference_cycles": int(errors.size),
        "phase_error_ps": lock["phase_error_ps"],
        "tail_drift_ps_per_cycle": tail_slope(errors) * 1e12,
        "first_error_ps": lock["first_error_ps"],
        "start_growth_pct": lock["start_growth_pct"],
        "vctrl_final_v": lock["vctrl_final_v"],
        "miscounts": result["miscounts"],
        "model_error_pct": result["model_error_pct"],
        "model_gap_last_ps": float(response[-1] - model[-1]) * 1e12,
        "rest_offset_ps": result["rest_offset_ps"],
        "power_mw": result["power_mw"],
    }, record


# COMMAND LINE

USAGE = ("usage: python -m altone.lock_response WAVES VDD STEP DRIFT ICP KVCO RSCALE CSCALE RECORD "
         "(V, s, s, A, Hz/V)")


def main(arguments):
    if len(arguments) != 9:
        raise SystemExit(USAGE)
    try:
        vdd, step, drift, icp, kvco, rscale, cscale = (float(argument) for argument in arguments[1:8])
        if not np.all(np.isfinite([vdd, step, drift, icp, kvco])):
            raise measure.MeasureError("the arguments must be finite")
        waves = measure.read_wrdata(arguments[0], step_response.NAMES)
        result, record = figures(waves, vdd, step, drift, icp, kvco, rscale, cscale)
    except ValueError as error:
        raise SystemExit(f"lock_response: {error}") from None
    np.savetxt(arguments[8], record, header="reference_edge_s phase_error_s response_s model_s")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
