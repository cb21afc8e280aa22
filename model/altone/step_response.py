"""Step response of the transistor loop from one run with a phase step, against the loop's rest error."""

import sys

import numpy as np

from altone import loop_response, measure
from altone.loopfilter import LoopFilter

REFERENCE = 300e6
DIVIDE = 16
MIN_CYCLES = 8
NAMES = ["ref", "fb", "vctrl", "supply", "clk"]


# EDGES AND COUNTS

def miscounts(clock_edges, feedback_edges, divide=DIVIDE):
    """Feedback intervals [fb(k), fb(k+1)) that do not hold exactly divide clock edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    held = np.diff(np.searchsorted(clock_edges, feedback_edges, side="left"))
    return int(np.count_nonzero(held != divide))


def leading_cycles(counts):
    """Cycles from the first up to the first one without exactly one feedback edge."""
    wrong = np.nonzero(np.asarray(counts) != 1)[0]
    return int(wrong[0]) if wrong.size else len(counts)


def edges(waves, vdd):
    threshold = vdd / 2
    return {name: measure.crossings(waves["time"], waves[name], threshold) for name in ("ref", "fb", "clk")}


# RESPONSES

def responses(errors, counts, step, rest_error, drift, icp, kvco, rscale, cscale):
    """The response (error less the rest error) over the leading cycles that hold one feedback edge, and
    the model's response to the applied step with the drift, cycle by cycle."""
    cycles = leading_cycles(counts)
    if cycles < MIN_CYCLES:
        raise measure.MeasureError(f"only {cycles} leading cycles hold one feedback edge, {MIN_CYCLES} are needed")
    response = np.asarray(errors[:cycles], dtype=float) - rest_error
    first = response[0]
    if not 0.5 <= first / step <= 1.5:
        raise measure.MeasureError(f"the first error less the rest error is {first * 1e12:.3g} ps against a "
                                   f"{step * 1e12:.3g} ps step, so the step was not applied as intended")
    loop_filter = LoopFilter().scaled(rscale, cscale)
    model = loop_response.cycle_response(cycles, step, icp, kvco, loop_filter, DIVIDE, REFERENCE, drift=drift)
    return response, model


# FIGURES

def figures(waves, vdd, step, rest_error, drift, icp, kvco, rscale, cscale):
    """Figures of one run with a phase step, the waves as read_wrdata gives them.

    rest_error is the static error at which the loop rests (feedback less reference, in seconds),
    and the run's step was taken about it. drift is how much later each feedback edge would come
    with the loop open (s a reference cycle), as measured on the whole oscillator at the preset.
    """
    if step == 0 or not rscale > 0 or not cscale > 0 or not np.isfinite(rest_error) or not np.isfinite(drift):
        raise measure.MeasureError("the phase step must not be zero, the rest error and the drift must be finite "
                                   "and the filter scales must be positive")
    found = edges(waves, vdd)
    errors, counts = measure.phase_errors(found["ref"], found["fb"], 1 / REFERENCE)
    response, model = responses(errors, counts, step, rest_error, drift, icp, kvco, rscale, cscale)
    cycles = response.size
    first = response[0]
    residual = response - model

    power = measure.average_power(waves["time"], waves["supply"], vdd, found["ref"][0], waves["time"][-1])
    return {
        "miscounts": miscounts(found["clk"], found["fb"]),
        "reference_cycles": cycles,
        "response_first_ps": first * 1e12,
        "response_last_ps": response[-1] * 1e12,
        "correction_pct": 100 * (first - response[-1]) / first,
        "model_error_pct": 100 * np.max(np.abs(residual)) / abs(step),
        "rest_offset_ps": float(residual[0]) * 1e12,
        "power_mw": power * 1e3,
    }


# COMMAND LINE

USAGE = ("usage: python -m altone.step_response WAVES VDD STEP REST_ERROR DRIFT ICP KVCO RSCALE CSCALE "
         "(V, s, s, s, A, Hz/V)")


def main(arguments):
    if len(arguments) != 9:
        raise SystemExit(USAGE)
    try:
        vdd, step, rest_error, drift, icp, kvco, rscale, cscale = (float(argument) for argument in arguments[1:])
        waves = measure.read_wrdata(arguments[0], NAMES)
        result = figures(waves, vdd, step, rest_error, drift, icp, kvco, rscale, cscale)
    except ValueError as error:
        raise SystemExit(f"step_response: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
