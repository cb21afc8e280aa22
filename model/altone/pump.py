"""Charge-pump matching, amplifier offset step and calibration settling from ngspice output."""

import re
import sys

import numpy as np


class PumpError(ValueError):
    """Raised when the pump decks' output cannot give a figure."""


# PUMP CURRENTS
# The sink is signed as ngspice reads the source that holds out, negative when the pump draws
# current from out, and the source is positive when the pump delivers it.

def match_pct(volts, sink, source):
    """Worst |Isink - Isource| / mean in percent, from signed source currents."""
    volts = np.asarray(volts, dtype=float)
    sink = -np.asarray(sink, dtype=float)
    source = np.asarray(source, dtype=float)
    if volts.size < 2 or volts.shape != sink.shape or volts.shape != source.shape:
        raise PumpError("sink and source sweeps must be equal and hold two points or more")
    if not (np.all(np.isfinite(sink)) and np.all(np.isfinite(source))):
        raise PumpError("non-finite pump current")
    if np.any(sink <= 0) or np.any(source <= 0):
        raise PumpError("UP must sink current from out and DN must source it")
    mean = (sink + source) / 2
    return float(np.max(np.abs(sink - source) / mean) * 100)


def code_currents(sink, source):
    """Mean |I| of each code in uA, checked for sign and count."""
    sink = -np.asarray(sink, dtype=float)
    source = np.asarray(source, dtype=float)
    if sink.shape != (16,) or source.shape != (16,):
        raise PumpError("expected the currents of 16 codes")
    if np.any(sink <= 0) or np.any(source <= 0):
        raise PumpError("UP must sink current from out and DN must source it")
    return (sink + source) / 2 * 1e6


def step_error_pct(icp_ua):
    """Largest departure of a step between adjacent codes from the mean step, in percent of it."""
    steps = np.diff(np.asarray(icp_ua, dtype=float))
    if steps.size < 2 or not np.all(np.isfinite(steps)):
        raise PumpError("expected finite currents of three codes or more")
    mean = steps.mean()
    if mean <= 0:
        raise PumpError("the pump current does not rise with the code")
    return float(np.max(np.abs(steps / mean - 1)) * 100)


# AMPLIFIER OFFSET

def offset_step_mv(offset_high, offset_low):
    """Change of vctrl less vmid between the two kv levels, in mV, from offsets in V."""
    return abs(offset_high - offset_low) * 1e3


# SETTLING

def settle_time(time, value, start, band=1e-3, tail=100e-9, still=0.2e-3):
    """Seconds from start until value stays within band of its final mean.

    The final mean is taken over the last tail seconds, which must move by less than still.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3 or np.any(np.diff(time) < 0):
        raise PumpError("time and value must be equal arrays with time running forward")
    if time[-1] - tail <= start:
        raise PumpError("the run ends before its final tail")
    last = time >= time[-1] - tail
    final = float(np.mean(value[last]))
    if np.ptp(value[last]) > still:
        raise PumpError(f"vctrl still moves {np.ptp(value[last]) * 1e3:.2f} mV at the end of the run")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        raise PumpError("vctrl never left the band, so the step did not reach it")
    index = outside[-1]
    if index + 1 >= time.size:
        raise PumpError("vctrl is outside the band at the end of the run")
    # interpolate the last exit from the band
    level = final + band * np.sign(value[index] - final)
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


# REFERENCE
# The pump reference holds a fraction of vdd across a resistor, so Icp R1 / vdd is the figure that
# holds over R, vdd and temperature. Its design value is 30 uA at code 3 times 8.5 k over 0.7 V.

DESIGN_ICP_R1_VDD = 30e-6 * 8.5e3 / 0.7
BRANCHES = ("icp_ua", "header_ua", "ibias_cp_ua", "ibias_amp_ua")


def icp_r1_vdd(icp_ua, r1_ohm, vdd):
    """Icp R1 / vdd, dimensionless, from Icp in uA, R1 in ohm and vdd in V."""
    values = np.array([icp_ua, r1_ohm, vdd], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise PumpError(f"Icp {icp_ua} uA, R1 {r1_ohm} ohm and vdd {vdd} V must all be positive")
    return icp_ua * 1e-6 * r1_ohm / vdd


def icp_r1_vdd_error_pct(icp_ua, r1_ohm, vdd, design=DESIGN_ICP_R1_VDD):
    """Magnitude of the relative error of Icp R1 / vdd against its design value, in percent."""
    return abs(icp_r1_vdd(icp_ua, r1_ohm, vdd) / design - 1) * 100


def branches_not_started(settled, final, tolerance_pct=2.0):
    """Count of branches whose current at the end of the supply ramp's run is more than
    tolerance_pct away from the operating point's. Both are {branch: current}."""
    if not settled or set(settled) != set(final):
        raise PumpError(f"the ramp run reports {sorted(final)} and the operating point {sorted(settled)}")
    count = 0
    for name, current in settled.items():
        if not (np.isfinite(current) and np.isfinite(final[name])) or current <= 0:
            raise PumpError(f"{name}: operating point {current}, ramp run {final[name]}")
        if abs(final[name] / current - 1) * 100 > tolerance_pct:
            count += 1
    return count


# FILES

def read_columns(path, count):
    """Columns of a wrdata file that holds count vectors, as (scale, [vectors])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PumpError(f"{path}: cannot read ({error})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise PumpError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def log_values(path, name):
    """Every 'name = number' line of a log, in order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PumpError(f"{path}: cannot read ({error})") from None
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    try:
        return [float(value) for value in values]
    except ValueError:
        raise PumpError(f"{path}: {name} is not a number") from None


def one_value(path, name):
    values = log_values(path, name)
    if len(values) != 1:
        raise PumpError(f"{path}: expected one {name}, found {len(values)}")
    return values[0]


def figures(currents_log, match_sweep, calibration_log, settle_wave, step_time):
    volts, (sink, source) = read_columns(match_sweep, 2)
    code_sink = [one_value(currents_log, f"sink_{code}") for code in range(16)]
    code_source = [one_value(currents_log, f"source_{code}") for code in range(16)]
    offset_high = one_value(calibration_log, "offset_kv0")
    offset_low = one_value(calibration_log, "offset_kv1")
    vctrl_high = one_value(calibration_log, "vctrl_kv0")
    vctrl_low = one_value(calibration_log, "vctrl_kv1")
    time, (vctrl,) = read_columns(settle_wave, 1)
    icp_ua = code_currents(code_sink, code_source)
    return {
        "mismatch_pct": match_pct(volts, sink, source),
        "icp_ua": icp_ua.tolist(),
        "step_error_pct": step_error_pct(icp_ua),
        "offset_step_mv": offset_step_mv(offset_high, offset_low),
        "step_mv": (vctrl_high - vctrl_low) * 1e3,
        "settle_ns": settle_time(time, vctrl, step_time) * 1e9,
    }


def reference(nominal_log, start_log, r1_ohm, vdd):
    settled = {name: one_value(nominal_log, name) for name in BRANCHES}
    final = {name: one_value(start_log, name) for name in BRANCHES}
    return {
        "icp_r1_vdd": icp_r1_vdd(settled["icp_ua"], r1_ohm, vdd),
        "icp_r1_vdd_error_pct": icp_r1_vdd_error_pct(settled["icp_ua"], r1_ohm, vdd),
        "not_started": branches_not_started(settled, final),
        "bias_uw": one_value(nominal_log, "bias_uw"),
        "pump_uw": one_value(nominal_log, "pump_uw"),
    }


def main(arguments):
    if arguments[:1] == ["reference"]:
        if len(arguments) != 5:
            raise SystemExit("usage: python -m altone.pump reference NOMINAL_LOG START_LOG R1_OHM VDD")
        try:
            result = reference(arguments[1], arguments[2], float(arguments[3]), float(arguments[4]))
        except (PumpError, ValueError) as error:
            raise SystemExit(f"pump reference: {error}")
        for name, value in result.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        return
    if len(arguments) != 5:
        raise SystemExit("usage: python -m altone.pump CURRENTS_LOG MATCH_SWEEP CALIBRATION_LOG SETTLE_WAVE STEP_TIME")
    try:
        result = figures(*arguments[:4], float(arguments[4]))
    except (PumpError, ValueError) as error:
        raise SystemExit(f"pump figures: {error}")
    for name, value in result.items():
        if isinstance(value, list):
            print(f"{name} = {' '.join(f'{item:.3f}' for item in value)}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
