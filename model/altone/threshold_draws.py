"""Seeded threshold offsets (delvtrand) for the devices of chosen subcircuits."""

import math
import re
import sys
import zlib

import numpy as np

from altone.measure import MeasureError, transform_file

DEVICE = re.compile(r"^n\S*\s", re.IGNORECASE)
FINS = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


# DRAWS

def sigma(sigma_1fin, fins):
    """Threshold sigma of a device of the given fin count (Pelgrom scaling with area)."""
    if not sigma_1fin > 0 or not fins > 0:
        raise MeasureError(f"sigma {sigma_1fin} and fin count {fins} must both be positive")
    return sigma_1fin / math.sqrt(fins)


def draw(seed, cell, device, sigma_1fin, fins):
    """delvtrand of one device in volts.

    Each device has a generator of its own, keyed by the seed and its cell and instance names, so
    a draw does not move when devices are added or reordered elsewhere in the netlist.
    """
    key = zlib.crc32(f"{cell.lower()}.{device.lower()}".encode())
    generator = np.random.default_rng([int(seed), key])
    return float(generator.standard_normal()) * sigma(sigma_1fin, fins)


# NETLIST

def seeded_netlist(text, cells, seed, sigma_1fin):
    """The netlist with delvtrand added to every device of the named subcircuits.

    Returns (text, counts), counts holding the number of devices seeded in each cell.
    """
    wanted = {cell.lower() for cell in cells}
    counts = {cell.lower(): 0 for cell in cells}
    current = None
    lines = []
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            current = words[1].lower() if words[1].lower() in wanted else None
        elif first == ".ends":
            current = None
        elif current and DEVICE.match(line):
            line = re.sub(r"\s\$.*$", "", line).rstrip()
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MeasureError(f"{current}: {words[0]} already carries delvtrand")
            fins = FINS.search(line)
            if not fins:
                raise MeasureError(f"{current}: {words[0]} has no nfin")
            shift = draw(seed, current, words[0], sigma_1fin, float(fins.group(1)))
            line = f"{line} delvtrand={shift:.6g}"
            counts[current] += 1
        lines.append(line)
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise MeasureError(f"no devices found in {', '.join(missing)}")
    return "\n".join(lines), counts


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: python -m altone.threshold_draws NETLIST OUTPUT SEED SIGMA_1FIN CELL ...")
    source, target, seed, sigma_1fin, *cells = argv

    def transform(text):
        seeded, counts = seeded_netlist(text, cells, int(seed), float(sigma_1fin))
        return seeded, f"devices = {sum(counts.values())}"

    print(transform_file(source, target, transform, "threshold draws"))

if __name__ == "__main__":
    main(sys.argv[1:])
