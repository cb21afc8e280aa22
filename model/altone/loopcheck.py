"""Lock figures of a closed-loop transient: python -m altone.loopcheck WAVES VDD [PLOT]."""

import sys

import numpy as np

from altone import measure

REFERENCE = 300e6
LOCK_WINDOW = 10e-12     # settled band around the final static error
POWER_CYCLES = 30        # reference cycles at the end over which power is averaged
NAMES = ["ref", "fb", "vctrl", "supply"]


def figures(waves, vdd):
    period = 1 / REFERENCE
    threshold = vdd / 2
    reference = measure.crossings(waves["time"], waves["ref"], threshold)
    feedback = measure.crossings(waves["time"], waves["fb"], threshold)
    errors, counts = measure.phase_errors(reference, feedback, period)
    stop = waves["time"][-1]
    power = measure.average_power(waves["time"], waves["supply"], vdd, stop - POWER_CYCLES * period, stop)
    result = {
        "locked_cycles": measure.locked_cycles(errors, counts, LOCK_WINDOW),
        "reference_cycles": int(errors.size),
        "phase_error_ps": measure.static_error(errors) * 1e12,
        "first_error_ps": errors[0] * 1e12,
        "power_mw": power * 1e3,
        "vctrl_final_v": float(np.mean(waves["vctrl"][waves["time"] > stop - 10 * period])),
    }
    return result, reference, errors


def plot(path, waves, reference, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(reference * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhspan(-40, 40, color="0.9")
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
    if len(arguments) not in (2, 4):
        raise SystemExit("usage: python -m altone.loopcheck WAVES VDD [PLOT TITLE]")
    vdd = float(arguments[1])
    waves = measure.read_wrdata(arguments[0], NAMES)
    result, reference, errors = figures(waves, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    np.savetxt(arguments[0] + ".errors", np.column_stack([reference, errors]), header="reference_edge_s phase_error_s")
    if len(arguments) == 4:
        plot(arguments[2], waves, reference, errors, arguments[3])


if __name__ == "__main__":
    main(sys.argv[1:])
