"""Settling figures of a closed-loop transient: python -m altone.loopcheck WAVES VDD STEP [PLOT TITLE]."""

import sys

import numpy as np

from altone import measure

REFERENCE = 300e6
LOCK_WINDOW = 2e-12      # lock band around the settled error
START_CYCLES = 12        # cycles in which a preset frequency error would first show
NAMES = ["ref", "fb", "vctrl"]


def figures(waves, vdd, step):
    period = 1 / REFERENCE
    threshold = vdd / 2
    reference = measure.crossings(waves["time"], waves["ref"], threshold)
    feedback = measure.crossings(waves["time"], waves["fb"], threshold)
    errors, counts = measure.phase_errors(reference, feedback, period)
    settled = measure.static_error(errors)
    stop = waves["time"][-1]
    result = {
        "locked_cycles": measure.locked_cycles(errors, counts, step, LOCK_WINDOW),
        "reference_cycles": int(errors.size),
        "phase_error_ps": settled * 1e12,
        "first_error_ps": errors[0] * 1e12,
        "removed_pct": 100 * (errors[0] - settled) / step,
        "start_growth_pct": start_growth(errors, step),
        "vctrl_final_v": float(np.mean(waves["vctrl"][waves["time"] > stop - 10 * period])),
    }
    return result, reference, errors


def start_growth(errors, step):
    """Largest growth of the error beyond its first value over the first cycles, as a share of the step.

    A phase step alone only shrinks at first. A preset frequency away from the target adds a ramp
    that grows the error the step's way.
    """
    first = errors[:START_CYCLES]
    return float(100 * max(0.0, np.max((first - first[0]) * np.sign(step))) / abs(step))


def plot(path, waves, reference, errors, settled, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(reference * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhspan((settled - LOCK_WINDOW) * 1e12, (settled + LOCK_WINDOW) * 1e12, color="0.85")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    step = max(1, waves["time"].size // 20000)
    lower.plot(waves["time"][::step] * 1e9, waves["vctrl"][::step] * 1e3)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(arguments):
    if len(arguments) not in (3, 5):
        raise SystemExit("usage: python -m altone.loopcheck WAVES VDD STEP [PLOT TITLE] (STEP in s)")
    try:
        vdd, step = float(arguments[1]), float(arguments[2])
        if step == 0:
            raise measure.MeasureError("the phase step must not be zero")
        waves = measure.read_wrdata(arguments[0], NAMES)
        result, reference, errors = figures(waves, vdd, step)
    except ValueError as error:
        raise SystemExit(f"loopcheck: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    np.savetxt(arguments[0] + ".errors", np.column_stack([reference, errors]), header="reference_edge_s phase_error_s")
    if len(arguments) == 5:
        plot(arguments[3], waves, reference, errors, result["phase_error_ps"] * 1e-12, arguments[4])


if __name__ == "__main__":
    main(sys.argv[1:])
