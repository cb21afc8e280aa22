"""Node voltages of an operating point, written back as a .nodeset starting guess."""

import math
import sys

from altone.measure import MeasureError, transform_file


# RAW FILE

def first_point(text):
    """Every vector of the first point of an ASCII ngspice raw file, as {name: value}."""
    lines = text.split("\n")
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    if header.get("Flags") != "real":
        raise MeasureError(f"the raw file is not real ASCII data (flags {header.get('Flags')!r})")
    try:
        count = int(header["No. Variables"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:", start)
    except (KeyError, ValueError):
        raise MeasureError("the raw file has no variable count, variable list or values") from None

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"garbled variable line {line!r}")
        names.append(words[1])
    if len(names) != count or start + count != values_at:
        raise MeasureError(f"the raw file lists {len(names)} variables, not {count}")

    words = lines[values_at + 1].split()
    if len(words) != 2 or words[0] != "0":
        raise MeasureError(f"the first point does not start as point 0: {lines[values_at + 1]!r}")
    values = [words[1]] + [line.strip() for line in lines[values_at + 2:values_at + 1 + count]]
    if len(values) != count:
        raise MeasureError(f"the first point holds {len(values)} values, not {count}")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise MeasureError("the first point holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError("the first point holds a value that is not finite")
    return dict(zip(names, numbers))


# GUESS

def nodeset_lines(point, per_line=6):
    """.nodeset lines for every node voltage of a point.

    Device-internal nodes (named with #) are left out, because a deck cannot name them, and so are
    branch currents.
    """
    nodes = [(name, value) for name, value in point.items()
             if name.lower().startswith("v(") and name.endswith(")") and "#" not in name]
    if not nodes:
        raise MeasureError("the point holds no node voltages")
    items = [f"{name}={value:.6g}" for name, value in nodes]
    return "\n".join(".nodeset " + " ".join(items[index:index + per_line])
                     for index in range(0, len(items), per_line)) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m altone.nodeset RAW_FILE OUTPUT")
    source, target = argv

    def transform(text):
        lines = nodeset_lines(first_point(text))
        return lines, f"nodes = {lines.count('=')}"

    print(transform_file(source, target, transform, f"nodeset from {source}"))

if __name__ == "__main__":
    main(sys.argv[1:])
