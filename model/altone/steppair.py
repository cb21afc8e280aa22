"""Step response of the transistor loop from a pair of runs with opposite phase steps."""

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


# FIGURES

def figures(plus, minus, vdd, step, icp, kvco, rscale, cscale):
    """Figures of the +step run and the -step run, each a wave dict as read_wrdata gives."""
    if step == 0 or not rscale > 0 or not cscale > 0:
        raise measure.MeasureError("the phase step must not be zero and the filter scales must be positive")
    runs = [plus, minus]
    found = [edges(waves, vdd) for waves in runs]

    # phase errors over the cycles both runs hold
    records = [measure.phase_errors(run["ref"], run["fb"], 1 / REFERENCE) for run in found]
    cycles = min(leading_cycles(counts) for _, counts in records)
    if cycles < MIN_CYCLES:
        raise measure.MeasureError(f"only {cycles} leading cycles hold one feedback edge in both runs, "
                                   f"{MIN_CYCLES} are needed")
    upper, lower = (errors[:cycles] for errors, _ in records)
    response = (upper - lower) / 2
    common = (upper + lower) / 2
    first = response[0]
    if not first / step >= 0.5:
        raise measure.MeasureError(f"the first half difference is {first * 1e12:.3g} ps against a "
                                   f"{step * 1e12:.3g} ps step, so the step was not applied as intended")

    # model of the same step
    loop_filter = LoopFilter().scaled(rscale, cscale)
    model = loop_response.cycle_response(cycles, first, icp, kvco, loop_filter, DIVIDE, REFERENCE)
    drift = np.polyfit(np.arange(cycles), common, 1)[0]

    power = [measure.average_power(waves["time"], waves["supply"], vdd, run["ref"][0], waves["time"][-1])
             for waves, run in zip(runs, found)]
    return {
        "miscounts": sum(miscounts(run["clk"], run["fb"]) for run in found),
        "reference_cycles": cycles,
        "response_first_ps": first * 1e12,
        "response_last_ps": response[-1] * 1e12,
        "correction_pct": 100 * (first - response[-1]) / first,
        "model_error_pct": 100 * np.max(np.abs(response - model)) / abs(first),
        "drift_ps_per_cycle": abs(drift) * 1e12,
        "power_mw": float(np.mean(power)) * 1e3,
    }


# COMMAND LINE

USAGE = "usage: python -m altone.steppair PLUS MINUS VDD STEP ICP KVCO RSCALE CSCALE (V, s, A, Hz/V)"


def main(arguments):
    if len(arguments) != 8:
        raise SystemExit(USAGE)
    try:
        vdd, step, icp, kvco, rscale, cscale = (float(argument) for argument in arguments[2:])
        plus, minus = (measure.read_wrdata(path, NAMES) for path in arguments[:2])
        result = figures(plus, minus, vdd, step, icp, kvco, rscale, cscale)
    except ValueError as error:
        raise SystemExit(f"steppair: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
