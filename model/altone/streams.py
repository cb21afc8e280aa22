import math

import numpy as np
from scipy.signal.windows import blackmanharris

# DUMP FIELDS
FIELDS = ("tone", "bit", "y", "n", "p")
FIELD_BITS = {"tone": 15, "bit": 1, "y": 3, "n": 5, "p": 5}
FIELD_RANGE = {"tone": (-16384, 16383), "bit": (0, 1), "y": (-1, 2), "n": (15, 18), "p": (15, 18)}


def read_dump(path, min_samples):
    """Read a testbench dump, one line a clock and an 'end COUNT' line last."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[-1]) != 2 or lines[-1][0] != "end":
        raise ValueError(f"{path}: no end line, the dump is cut short")
    rows = lines[:-1]
    if int(lines[-1][1]) != len(rows):
        raise ValueError(f"{path}: end line counts {lines[-1][1]}, the file holds {len(rows)}")
    if len(rows) < min_samples:
        raise ValueError(f"{path}: {len(rows)} samples, at least {min_samples} needed")

    table = np.empty((len(rows), len(FIELDS)), dtype=np.int64)
    for index, row in enumerate(rows):
        if len(row) != len(FIELDS):
            raise ValueError(f"{path}:{index + 1}: {len(row)} fields, {len(FIELDS)} expected")
        try:
            table[index] = [int(value) for value in row]
        except ValueError:
            raise ValueError(f"{path}:{index + 1}: not integers: {' '.join(row)}") from None

    streams = {}
    for column, name in enumerate(FIELDS):
        low, high = FIELD_RANGE[name]
        values = table[:, column]
        if values.min() < low or values.max() > high:
            raise ValueError(f"{path}: {name} leaves {low} .. {high}")
        streams[name] = values
    return streams


def mismatch_bits(first, second, widths):
    """Count differing bits, each value taken as a two's complement word of its field."""
    total = 0
    for name, bits in widths.items():
        a = np.asarray(first[name], dtype=np.int64)
        b = np.asarray(second[name], dtype=np.int64)
        if a.shape != b.shape or a.ndim != 1:
            raise ValueError(f"{name}: streams of {a.shape} and {b.shape} samples")
        if a.size == 0:
            raise ValueError(f"{name}: empty stream")
        difference = (a ^ b) & ((1 << bits) - 1)
        total += popcount(difference)
    return total


def popcount(words):
    count = np.zeros_like(words)
    remaining = words.copy()
    while remaining.any():
        count += remaining & 1
        remaining >>= 1
    return int(count.sum())


def windowed_power(samples, what):
    """Power spectrum of a stream less its mean, under a Blackman-Harris window."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 1024 or not np.all(np.isfinite(x)):
        raise ValueError(f"{what} needs at least 1024 finite samples")
    x = x - x.mean()
    if not x.any():
        raise ValueError(f"{what} of a constant stream")
    return np.abs(np.fft.rfft(x * blackmanharris(x.size))) ** 2


def sfdr_db(samples, lobe=4):
    """Spurious-free range of a tone stream: the tone's power over the largest other component.

    Each component is the power summed over one main lobe of the window (lobe bins each side),
    which removes the scalloping of a bin-centred reading.
    """
    power = windowed_power(samples, "SFDR")
    component = np.convolve(power, np.ones(2 * lobe + 1), mode="same")
    excluded = 2 * lobe + 1
    component[:excluded] = 0.0
    peak = int(np.argmax(component))
    tone = component[peak]

    component[max(peak - excluded, 0):peak + excluded + 1] = 0.0
    spur = component.max()
    if spur <= 0.0:
        return math.inf
    return 10.0 * math.log10(tone / spur)


def worst(figures):
    """Name and value of the smallest figure."""
    if not figures:
        raise ValueError("no figures")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"{name}: {value!r} is no number")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def tone_frequency(samples, f_sample):
    """Frequency of the strongest tone, interpolated between FFT bins."""
    power = windowed_power(samples, "tone frequency")
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak == 0 or peak == power.size - 1:
        raise ValueError("tone at the edge of the band")

    # parabola through the log power of the peak and its neighbours
    left, centre, right = np.log(power[peak - 1:peak + 2])
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return (peak + offset) * f_sample / np.asarray(samples).size
