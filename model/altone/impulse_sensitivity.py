"""Ring impulse sensitivity from charge kicks in one transient: h = -2 pi dt / (T q).

A kick of charge q shifts every later edge by dt. The phase moves by -2 pi dt / T (a late edge is a
phase lag), so h = -2 pi dt / (T q) in rad/C at the phase of the kick, taken from the last rising
edge before it.

    python -m altone.impulse_sensitivity WAVES KICKS VDD PHASES_OUT ISF_OUT
"""

import json
import sys

import numpy as np

from altone import measure

WAVE_NAMES = ["clk", "outp0", "outn0", "outp1", "outn1", "outp2", "outn2", "outp3", "outn3", "vv"]
FIRST_EDGES = 4          # edges before the first kick, the first of them skipped as start-up


def read_kicks(path):
    """Kick table: one line a kick, "node time_s charge_c settle_edges"."""
    kicks = []
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read the kick table ({error})") from None
    for words in lines:
        if len(words) != 4:
            raise measure.MeasureError(f"{path}: kick line {' '.join(words)!r} needs node, time, charge and settle")
        try:
            kicks.append((words[0], float(words[1]), float(words[2]), int(words[3])))
        except ValueError:
            raise measure.MeasureError(f"{path}: kick line {' '.join(words)!r} is not numeric") from None
    if not kicks:
        raise measure.MeasureError(f"{path}: no kicks")
    times = [kick[1] for kick in kicks]
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError(f"{path}: kick times must increase")
    return kicks


# SHIFT OF EACH KICK

def kick_shifts(edges, kicks):
    """(phase, shift_s, period_s) for each kick.

    Before a kick the quiet edges are those after the previous kick's settling, after it those from
    settle edges past the kick up to the next kick. Both sets share one period in a least-squares fit,
    and the step between their intercepts is the kick's shift.
    """
    edges = np.asarray(edges, dtype=float)
    results = []
    quiet_start = 1
    for index, (_, time, charge, settle) in enumerate(kicks):
        if charge == 0:
            raise measure.MeasureError("a kick of zero charge has no sensitivity to give")
        last = int(np.searchsorted(edges, time)) - 1
        following = int(np.searchsorted(edges, kicks[index + 1][1])) - 1 if index + 1 < len(kicks) else edges.size - 1
        before = np.arange(max(quiet_start, last - 1), last + 1)
        after = np.arange(last + 1 + settle, following + 1)
        if before.size < 2 or after.size < 2 or last < 0:
            raise measure.MeasureError(f"kick {index} at {time:g} s has too few quiet edges around it")
        points = np.concatenate([before, after])
        design = np.column_stack([points, np.r_[np.zeros(before.size), np.ones(after.size)], np.ones(points.size)])
        period, shift, _ = np.linalg.lstsq(design, edges[points], rcond=None)[0]
        if not period > 0:
            raise measure.MeasureError(f"kick {index}: no period from the edges around it")
        results.append(((time - edges[last]) / period % 1.0, shift, period))
        quiet_start = last + 1 + settle
    return results


def sensitivity(shift, period, charge):
    """Phase shift per charge (rad/C), positive for an edge that comes early."""
    return -2 * np.pi * shift / (period * charge)


# BIAS POINTS OF THE CYCLE

def cycle_samples(waves, edges, phases):
    """Node voltages at the given fractions of the last quiet cycle before the first kick."""
    if edges.size < 2:
        raise measure.MeasureError("too few edges before the first kick to sample a cycle")
    start, stop = edges[-2], edges[-1]
    times = start + np.asarray(phases) * (stop - start)
    return {name: np.interp(times, waves["time"], waves[name]) for name in WAVE_NAMES[1:]}


def measure_ring(waves, kicks, vdd):
    edges = measure.crossings(waves["time"], waves["clk"], vdd / 2)
    first_kick = kicks[0][1]
    if np.count_nonzero(edges < first_kick) < FIRST_EDGES:
        raise measure.MeasureError(f"fewer than {FIRST_EDGES} clock edges before the first kick")
    shifts = kick_shifts(edges, kicks)
    quiet = edges[edges < first_kick]
    fosc = measure.frequency(quiet, skip=1)
    nodes = {}
    for (node, _, charge, _), (phase, shift, period) in zip(kicks, shifts):
        nodes.setdefault(node, []).append((phase, sensitivity(shift, period, charge)))
    table = {}
    for node, points in nodes.items():
        points.sort()
        phase = np.array([point[0] for point in points])
        if np.any(np.diff(phase) <= 0):
            raise measure.MeasureError(f"two kicks on {node} fall at the same phase")
        table[node] = {"phase": phase, "h_rad_per_c": np.array([point[1] for point in points])}
    return fosc, table, edges[edges < first_kick]


def periodic_interp(phase, points, values):
    """Linear interpolation of a periodic function of phase in [0, 1)."""
    points = np.asarray(points)
    values = np.asarray(values)
    extended = np.concatenate([points - 1, points, points + 1])
    return np.interp(np.asarray(phase), extended, np.tile(values, 3))


def main(arguments):
    if len(arguments) != 5:
        raise SystemExit("usage: python -m altone.impulse_sensitivity WAVES KICKS VDD PHASES_OUT ISF_OUT")
    waves_path, kicks_path, vdd, phases_path, isf_path = arguments
    waves = measure.read_wrdata(waves_path, WAVE_NAMES)
    kicks = read_kicks(kicks_path)
    fosc, table, quiet = measure_ring(waves, kicks, float(vdd))

    # every phase of every kicked node gets a bias point
    phases = np.unique(np.concatenate([entry["phase"] for entry in table.values()]))
    samples = cycle_samples(waves, quiet, phases)
    with open(phases_path, "w") as handle:
        handle.write("phase " + " ".join(WAVE_NAMES[1:]) + "\n")
        for index, phase in enumerate(phases):
            handle.write(f"{phase:.6f} " + " ".join(f"{samples[name][index]:.6f}" for name in WAVE_NAMES[1:]) + "\n")
    with open(isf_path, "w") as handle:
        json.dump({"fosc_hz": fosc, "nodes": {node: {key: list(map(float, value)) for key, value in entry.items()}
                                              for node, entry in table.items()}}, handle, indent=1)

    print(f"fosc_hz = {fosc:.9g}")
    for node, entry in table.items():
        print(f"kicks_{node} = {entry['phase'].size}")
        print(f"h_peak_{node}_rad_per_fc = {np.max(np.abs(entry['h_rad_per_c'])) * 1e-15:.5g}")
        print(f"h_mean_{node}_rad_per_fc = {np.mean(entry['h_rad_per_c']) * 1e-15:.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        raise SystemExit(f"impulse sensitivity: {error}")
