"""Model parameters from the block measurements of one corner.

The pump is on only for the detector's reset pulse, once a reference cycle, so its on-state noise
is weighted by that duty:

    S_pump = S_on * t_pulse * f_ref

A ring noise group carries current from its return node into its node, so its sensitivity is
h_node - h_return, where a supply returns with no sensitivity.

    python -m altone.model_parameters MEASURED PARAMS_OUT
"""

import json
import os
import sys

import numpy as np

from altone import impulse_sensitivity
from altone.measure import MeasureError

SUPPLIES = ("vdd", "vss")


def read_measured(path):
    """name = value lines as {name: [words]}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the measured values ({error})") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, rest = line.partition("=")
        if not equals or not rest.split():
            raise MeasureError(f"{path}: line {line!r} is not 'name = value'")
        values[name.strip()] = rest.split()
    return values


def number(values, name, count=None):
    if name not in values:
        raise MeasureError(f"the measured values have no {name}")
    try:
        numbers = [float(word) for word in values[name]]
    except ValueError:
        raise MeasureError(f"{name} is not numeric: {' '.join(values[name])}") from None
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{name} is not finite")
    if count is None:
        if len(numbers) != 1:
            raise MeasureError(f"{name} must be one number")
        return numbers[0]
    if len(numbers) != count:
        raise MeasureError(f"{name} must hold {count} numbers, not {len(numbers)}")
    return numbers


def read_spectrum(path):
    """Frequency and density of an ngspice wrdata file of onoise_spectrum (V^2/Hz of the sense)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the noise spectrum ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise MeasureError(f"{path}: expected two columns of three rows or more")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive and increasing, values finite")
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    # onoise_spectrum holds the noise in V/sqrt(Hz)
    return frequency, density ** 2


def pump_noise(density, pulse, reference):
    if not 0 < pulse * reference < 1:
        raise MeasureError(f"a reset pulse of {pulse:g} s is no duty of a {reference:g} Hz cycle")
    return density * pulse * reference


def group_sensitivity(table, node, return_node, phase):
    """h of a group at the node's own phases."""
    h = np.asarray(table[node]["h_rad_per_c"])
    if return_node in SUPPLIES:
        return h
    if return_node not in table:
        raise MeasureError(f"group {node}_{return_node} returns through {return_node}, which was not kicked")
    returned = table[return_node]
    return h - impulse_sensitivity.periodic_interp(phase, returned["phase"], returned["h_rad_per_c"])


def ring_nodes(folder, values, isf):
    groups = values.get("ring_groups")
    if not groups:
        raise MeasureError("the measured values name no ring noise groups")
    count = int(number(values, "ring_node_count"))
    table = isf["nodes"]
    phases_path = os.path.join(folder, values["ring_phases_file"][0])
    try:
        rows = np.loadtxt(phases_path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{phases_path}: cannot read the cycle's bias points ({error})") from None
    all_phases = rows[:, 0]
    entries = []
    for group in groups:
        node, _, return_node = group.partition("_")
        if node not in table:
            raise MeasureError(f"group {group} belongs to {node}, which was not kicked")
        phase = np.asarray(table[node]["phase"])
        indices = [int(np.argmin(np.abs(all_phases - point))) for point in phase]
        if np.any(np.abs(all_phases[indices] - phase) > 1e-5):
            raise MeasureError(f"the bias points do not hold every phase of {node}")
        spectra = [read_spectrum(os.path.join(folder, f"ring_noise_{group}_{index}.txt")) for index in indices]
        frequency = spectra[0][0]
        if any(spectrum[0].shape != frequency.shape or np.any(spectrum[0] != frequency) for spectrum in spectra):
            raise MeasureError(f"the noise spectra of {group} do not share one frequency grid")
        entries.append({
            "name": group,
            "count": count if node.startswith("out") else 1,
            "phase": phase.tolist(),
            "h_rad_per_c": group_sensitivity(table, node, return_node, phase).tolist(),
            "noise_f_hz": frequency.tolist(),
            "noise_psd_a2_per_hz": [spectrum[1].tolist() for spectrum in spectra],
        })
    return entries


def build(path):
    folder = os.path.dirname(os.path.abspath(path))
    values = read_measured(path)
    reference = number(values, "f_ref_hz")
    r1, c1, c2, r3, c3 = number(values, "filter", 5)
    pump_frequency, pump_density = read_spectrum(os.path.join(folder, values["pump_noise_file"][0]))
    vbh_frequency, vbh_density = read_spectrum(os.path.join(folder, values["vbh_noise_file"][0]))
    isf_path = os.path.join(folder, values["ring_isf_file"][0])
    try:
        with open(isf_path) as handle:
            isf = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{isf_path}: cannot read the impulse sensitivity ({error})") from None
    counts = number(values, "cal_counts", 3)
    table = {
        "corner": values["corner"][0],
        "vdd": number(values, "vdd"),
        "temp": number(values, "temp"),
        "rscale": number(values, "rscale"),
        "cscale": number(values, "cscale"),
        "f_ref_hz": reference,
        "n": int(number(values, "n")),
        "band": int(number(values, "band")),
        "vlock_v": number(values, "vlock_v"),
        "vmid_v": number(values, "vmid_v"),
        "fvco_hz": number(values, "fvco_hz"),
        "kvco_hz_per_v": number(values, "kvco_hz_per_v"),
        "cal_counts": [int(count) for count in counts],
        "icp_table_a": number(values, "icp_table_a", 16),
        "pump_noise": {"f_hz": pump_frequency.tolist(),
                       "psd_a2_per_hz": pump_noise(pump_density, number(values, "reset_pulse_s"), reference).tolist()},
        "filter": {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3},
        "vbh_noise": {"f_hz": vbh_frequency.tolist(), "psd_v2_per_hz": vbh_density.tolist()},
        "vbh_gain_hz_per_v": number(values, "vbh_gain_hz_per_v"),
        "ring": {"fosc_hz": float(isf["fosc_hz"]), "nodes": ring_nodes(folder, values, isf)},
        "divider_pfd_floor_dbc_hz": number(values, "divider_pfd_floor_dbc_hz"),
    }
    if "icp_seeds_a" in values:
        table["icp_seeds_a"] = number(values, "icp_seeds_a", len(values["icp_seeds_a"]))
    return table


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python -m altone.model_parameters MEASURED PARAMS_OUT")
    try:
        parameters = build(arguments[0])
    except (MeasureError, KeyError, IndexError) as error:
        raise SystemExit(f"model parameters: {error}") from None
    with open(arguments[1], "w") as handle:
        json.dump(parameters, handle, indent=1)
    duty = number(read_measured(arguments[0]), "reset_pulse_s") * parameters["f_ref_hz"]
    print(f"pump_duty_pct = {100 * duty:.3f}")
    for entry in parameters["ring"]["nodes"]:
        print(f"ring_group_{entry['name']}_points = {len(entry['phase'])}")


if __name__ == "__main__":
    main(sys.argv[1:])
