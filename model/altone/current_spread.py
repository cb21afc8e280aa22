"""Mean, sigma and 3-sigma extremes of a current over mismatch seeds, from one ngspice log a seed."""

import math
import re
import sys

import numpy as np

NAMES = ("icp_ua", "header_ua")


class SpreadError(ValueError):
    """Raised when the seed logs cannot give a spread."""


# LOGS

def read_value(text, name, where="the log"):
    """The one value that a log echoes as NAME = VALUE."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SpreadError(f"{where} holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{where}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{where}: {name} is {value}")
    return value


def read_logs(paths, names=NAMES):
    """{name: array of one value a log}, in the order of the paths."""
    if not paths:
        raise SpreadError("no seed log")
    values = {name: [] for name in names}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SpreadError(f"cannot read {path}: {error}") from None
        for name in names:
            values[name].append(read_value(text, name, path))
    return {name: np.array(found) for name, found in values.items()}


# SPREAD

def spread(values):
    """Mean, sample sigma, sigma in percent of the mean, the 3-sigma extremes and the seeds
    (indices) furthest below and above the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SpreadError("a spread needs two values or more")
    if not np.all(np.isfinite(values)):
        raise SpreadError("a value is not finite")
    mean = float(np.mean(values))
    if not mean > 0:
        raise SpreadError(f"the mean current is {mean}, not positive")
    sigma = float(np.std(values, ddof=1))
    return {
        "mean": mean,
        "sigma": sigma,
        "sigma_pct": sigma / mean * 100,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "lowest": int(np.argmin(values)),
        "highest": int(np.argmax(values)),
    }


# COMMAND
# values LOG ... prints each current, one value a log. spread VALUE ... prints the spread of the
# values, the extremes' seeds as indices from 0.

def parse_values(words):
    try:
        return np.array([float(word) for word in words])
    except ValueError:
        raise SpreadError(f"garbled values {' '.join(words)!r}") from None


def main(argv):
    if len(argv) < 2 or argv[0] not in ("values", "spread"):
        raise SystemExit("usage: python -m altone.current_spread values LOG ... | spread VALUE ...")
    try:
        if argv[0] == "values":
            values = read_logs(argv[1:])
            lines = [f"{name} = " + " ".join(f"{value:.4f}" for value in values[name]) for name in NAMES]
        else:
            result = spread(parse_values(argv[1:]))
            lines = [f"mean = {result['mean']:.4f}", f"sigma = {result['sigma']:.4f}",
                     f"sigma_pct = {result['sigma_pct']:.3f}", f"low = {result['low']:.4f}",
                     f"high = {result['high']:.4f}", f"lowest = {result['lowest']}",
                     f"highest = {result['highest']}"]
    except SpreadError as error:
        raise SystemExit(f"current spread: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
