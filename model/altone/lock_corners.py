"""Table and plot of the whole-loop lock runs: python -m altone.lock_corners FOLDER CORNER... [--plot PNG]."""

import re
import sys
from pathlib import Path

import numpy as np

from altone import measure

REFERENCE = 300e6
GAP_CYCLES = (10, 30, 100)
ROWS = [
    ("band", "band", "{:.0f}"),
    ("icp code", "icp_code", "{:.0f}"),
    ("Icp (uA)", "icp_ua", "{:.2f}"),
    ("preset voltage (V)", "vctrl_pair_v", "{:.5f}"),
    ("preset drift (ps a cycle)", "preset_drift_ps_per_cycle", "{:.4f}"),
    ("model settling time to 0.5 ps (ns)", "model_settle_ns", "{:.1f}"),
    ("reference cycles run", "whole_reference_cycles", "{:.0f}"),
    ("locked cycles", "whole_locked_cycles", "{:.0f}"),
    ("static phase error (ps)", "whole_phase_error_ps", "{:.2f}"),
    ("drift over the last 16 cycles (ps a cycle)", "whole_tail_drift_ps_per_cycle", "{:.4f}"),
    ("first error (ps)", "whole_first_error_ps", "{:.2f}"),
    ("start growth (% of the step)", "whole_start_growth_pct", "{:.1f}"),
    ("miscounts", "whole_miscounts", "{:.0f}"),
    ("largest model gap (% of the step)", "whole_model_error_pct", "{:.2f}"),
    ("model gap at the first cycle (ps)", "whole_rest_offset_ps", "{:.2f}"),
    ("model gap at the last cycle (ps)", "whole_model_gap_last_ps", "{:.2f}"),
    ("power (mW)", "whole_power_mw", "{:.3f}"),
    ("CPU of the whole-loop run (s)", "whole_cpu_s", "{:.1f}"),
    ("CPU in all (s)", "cpu_s", "{:.1f}"),
]


def read_figures(path):
    """Every "name = number" line of a bench log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise measure.MeasureError(f"{path}: {line.strip()!r} holds no number") from None
    return figures


def read_record(path):
    """Reference edges, errors, response and model of a lock record, one row a cycle."""
    try:
        record = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: cannot read the record ({error})") from None
    if record.shape[1] != 4 or record.shape[0] < max(GAP_CYCLES) or not np.all(np.isfinite(record)):
        raise measure.MeasureError(f"{path}: expected four finite columns and {max(GAP_CYCLES)} cycles or more")
    return record


def corner_result(folder, corner):
    run = Path(folder) / corner / "spec" / "loop" / corner
    figures = read_figures(run / "command.log")
    missing = [name for _, name, _ in ROWS if name not in figures]
    if missing:
        raise measure.MeasureError(f"{run / 'command.log'} holds no {', '.join(missing)}")
    record = read_record(run / "lock_record.txt")
    for cycle in GAP_CYCLES:
        figures[f"gap_{cycle}"] = (record[cycle - 1, 2] - record[cycle - 1, 3]) * 1e12

    # the model's own count, its response placed about the same rest
    rest = record[:, 1] - record[:, 2]
    ones = np.ones(record.shape[0], dtype=int)
    figures["model_locked_cycles"] = measure.locked_cycles(record[:, 3] + rest, ones, record[0, 3])
    return figures, record


def table(results):
    corners = list(results)
    rows = [("| Figure | " + " | ".join(corners) + " |"), "|---" * (len(corners) + 1) + "|"]
    shown = ROWS + [(f"model gap at cycle {cycle} (ps)", f"gap_{cycle}", "{:.2f}") for cycle in GAP_CYCLES]
    shown.append(("locked cycles of the model", "model_locked_cycles", "{:.0f}"))
    for label, name, style in shown:
        cells = [style.format(results[corner][0][name]) for corner in corners]
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(results), 1, figsize=(6.4, 1.6 + 1.4 * len(results)), sharex=True, squeeze=False)
    for axis, (corner, (_, record)) in zip(axes[:, 0], results.items()):
        time = (record[:, 0] - record[0, 0]) * 1e9
        axis.plot(time, record[:, 2] * 1e12, ".", markersize=2, label="transistors")
        axis.plot(time, record[:, 3] * 1e12, "-", linewidth=0.8, label="model")
        axis.set_ylabel(f"{corner}\nerror (ps)")
        axis.grid(True, alpha=0.3)
    axes[0, 0].legend(loc="upper right")
    axes[0, 0].set_title("Whole transistor loop after the phase step, error less settled error", fontsize=9)
    axes[-1, 0].set_xlabel("time from the first reference edge (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=60)


def main(arguments):
    plot_path = None
    if "--plot" in arguments:
        at = arguments.index("--plot")
        if at + 1 >= len(arguments):
            raise SystemExit("lock_corners: --plot needs a file name")
        plot_path = arguments[at + 1]
        arguments = arguments[:at] + arguments[at + 2:]
    if len(arguments) < 2:
        raise SystemExit("usage: python -m altone.lock_corners FOLDER CORNER... [--plot PNG]")
    folder, corners = arguments[0], arguments[1:]
    results, failures = {}, []
    for corner in corners:
        try:
            results[corner] = corner_result(folder, corner)
        except (OSError, measure.MeasureError) as error:
            failures.append(f"{corner}: {error}")
    if results:
        print(table(results))
        if plot_path:
            plot(plot_path, results)
    if failures:
        raise SystemExit("lock_corners: no lock result at " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
