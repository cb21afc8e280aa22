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
    return {
        "mismatch_pct": match_pct(volts, sink, source),
        "icp_ua": code_currents(code_sink, code_source).tolist(),
        "offset_step_mv": offset_step_mv(offset_high, offset_low),
        "step_mv": (vctrl_high - vctrl_low) * 1e3,
        "settle_ns": settle_time(time, vctrl, step_time) * 1e9,
    }


def main(arguments):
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
