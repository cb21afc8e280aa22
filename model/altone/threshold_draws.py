"""Seeded threshold offsets (delvtrand) for the devices under chosen instance paths of a netlist."""

import math
import re
import sys
import zlib

import numpy as np

from altone.measure import MeasureError, transform_file

FINS = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
DELVTRAND = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)
CELL = re.compile(r"^[a-z_]\w*$", re.IGNORECASE)
INSTANCE = re.compile(r"^x\w*$", re.IGNORECASE)


# DRAWS

def sigma(sigma_1fin, fins):
    """Threshold sigma of a device of the given fin count (Pelgrom scaling with area)."""
    if not sigma_1fin > 0 or not fins > 0:
        raise MeasureError(f"sigma {sigma_1fin} and fin count {fins} must both be positive")
    return sigma_1fin / math.sqrt(fins)


def draw(seed, path, device, sigma_1fin, fins):
    """delvtrand of one device in volts, path being the instance path that holds it (xvco.xring).

    Each device has a generator of its own, keyed by the seed, the path and the device name, so
    two instances of one cell draw apart, and a draw does not move when devices or instances are
    added elsewhere in the netlist.
    """
    key = zlib.crc32(f"{path.lower()}.{device.lower()}".encode())
    generator = np.random.default_rng([int(seed), key])
    return float(generator.standard_normal()) * sigma(sigma_1fin, fins)


# NETLIST

def strip_comment(line):
    return re.sub(r"\s\$.*$", "", line).rstrip()


def read_cells(text):
    """Every subcircuit of a netlist as {name: (header words, body lines)}, continuations joined."""
    cells = {}
    current = None
    for line in re.sub(r"\n[ \t]*\+", " ", text).split("\n"):
        words = strip_comment(line).split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt inside {current}: nested definitions are not read")
            if len(words) < 2:
                raise MeasureError(f"a .subckt line without a name: {line!r}")
            current = words[1].lower()
            if current in cells:
                raise MeasureError(f"{current} is defined twice")
            cells[current] = (words, [])
        elif first == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise MeasureError(f"{current} has no .ends")
    return cells


def instance_cell(words):
    """Index of the subcircuit name in the words of an x line (the last word before any parameters)."""
    index = len(words) - 1
    while index > 1 and ("=" in words[index] or words[index].lower() == "params:"):
        index -= 1
    if index < 2:
        raise MeasureError(f"{words[0]} names no subcircuit")
    return index


def instances(cells, cell):
    """{instance name: (line index, subcircuit)} of the x lines of a cell."""
    found = {}
    for index, line in enumerate(cells[cell][1]):
        words = strip_comment(line).split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = (index, words[instance_cell(words)].lower())
    return found


# COPIES

class Seeder:
    def __init__(self, cells, seed, sigma_1fin):
        self.cells = cells
        self.seed = seed
        self.sigma_1fin = sigma_1fin
        self.copies = {}
        self.devices = 0

    def copy(self, cell, path, body):
        name = f"{cell}_{'_'.join(path)}"
        if name in self.cells or name in self.copies:
            raise MeasureError(f"the copy of {cell} for {'.'.join(path)} would be named {name}, "
                               "which another subcircuit or copy already has")
        header = list(self.cells[cell][0])
        header[1] = name
        self.copies[name] = "\n".join([" ".join(header), *body, f".ends {name}"])
        return name

    def swap_cell(self, line, cell):
        words = strip_comment(line).split()
        words[instance_cell(words)] = cell
        return " ".join(words)

    def whole(self, cell, path):
        """Copy of a cell with every device at and below it drawn for its own path."""
        where = ".".join(path)
        if cell not in self.cells:
            raise MeasureError(f"{where} is a {cell}, which the netlist does not define")
        below = instances(self.cells, cell)
        body = []
        for line in self.cells[cell][1]:
            words = strip_comment(line).split()
            name = words[0].lower() if words else ""
            if name.startswith("n"):
                if DELVTRAND.search(line):
                    raise MeasureError(f"{where}: {words[0]} already carries delvtrand")
                fins = FINS.search(line)
                if not fins:
                    raise MeasureError(f"{where}: {words[0]} has no nfin")
                shift = draw(self.seed, where, name, self.sigma_1fin, float(fins.group(1)))
                line = f"{strip_comment(line)} delvtrand={shift:.6g}"
                self.devices += 1
            elif name.startswith("x"):
                line = self.swap_cell(line, self.whole(below[name][1], [*path, name]))
            body.append(line)
        return self.copy(cell, path, body)

    def reach(self, cell, path, targets):
        """Copy of a cell leading to the seeded instances below it, targets being their paths from here."""
        if cell not in self.cells:
            raise MeasureError(f"{'.'.join(path)} is a {cell}, which the netlist does not define")
        if () in targets:
            if len(targets) > 1:
                raise MeasureError(f"a seeded path lies inside {'.'.join(path)}, which is seeded whole")
            devices = self.devices
            name = self.whole(cell, path)
            if self.devices == devices:
                raise MeasureError(f"{'.'.join(path)} ({cell}) holds no devices")
            return name

        below = instances(self.cells, cell)
        groups = {}
        for target in targets:
            if target[0] not in below:
                raise MeasureError(f"{cell} at {'.'.join(path)} holds no instance {target[0]}")
            groups.setdefault(target[0], []).append(target[1:])
        body = list(self.cells[cell][1])
        for name, rest in groups.items():
            index, child = below[name]
            body[index] = self.swap_cell(body[index], self.reach(child, [*path, name], rest))
        return self.copy(cell, path, body)


def seeded_netlist(text, paths, seed, sigma_1fin):
    """The netlist with a seeded copy of the cell under each instance path.

    paths maps an instance path (xvco.xring) to the cell of its first instance (vco), the one that a
    deck places. Every device under a path draws for that path, and the parent levels are copied as
    far as needed to reach it. Returns (text, names, devices), names giving the subcircuit that each
    first instance must now use.
    """
    cells = read_cells(text)
    seeder = Seeder(cells, seed, sigma_1fin)
    tops = {}
    for path, cell in paths.items():
        steps = tuple(step.lower() for step in path.split("."))
        if not all(INSTANCE.match(step) for step in steps):
            raise MeasureError(f"garbled instance path {path!r}")
        first = tops.setdefault(steps[0], (cell.lower(), []))
        if first[0] != cell.lower():
            raise MeasureError(f"{steps[0]} is given as both {first[0]} and {cell}")
        first[1].append(steps[1:])
    if not tops:
        raise MeasureError("no instance path to seed")

    names = {top: seeder.reach(cell, [top], targets) for top, (cell, targets) in tops.items()}
    copies = "\n\n".join(seeder.copies.values())
    return f"{text.rstrip()}\n\n* THRESHOLD DRAWS OF SEED {seed}\n{copies}\n", names, seeder.devices


# COMMAND

def parse_paths(words):
    """{path: cell} from PATH=CELL words."""
    paths = {}
    for word in words:
        path, equals, cell = word.partition("=")
        if not equals or not path or not CELL.match(cell):
            raise MeasureError(f"{word!r} is not PATH=CELL")
        if path.lower() in paths:
            raise MeasureError(f"{path} is given twice")
        paths[path.lower()] = cell
    return paths


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: python -m altone.threshold_draws NETLIST OUTPUT SEED SIGMA_1FIN PATH=CELL ...")
    source, target, seed, sigma_1fin, *words = argv
    try:
        paths = parse_paths(words)
        seed = int(seed)
        sigma_1fin = float(sigma_1fin)
    except ValueError as error:
        raise SystemExit(f"threshold draws: {error}")
    if seed < 0 or not math.isfinite(sigma_1fin) or sigma_1fin <= 0:
        raise SystemExit(f"threshold draws: the seed must be at least 0 and the sigma positive ({seed}, {sigma_1fin})")

    def transform(text):
        seeded, names, devices = seeded_netlist(text, paths, seed, sigma_1fin)
        return seeded, "\n".join([f"devices = {devices}", *(f"{top} = {name}" for top, name in names.items())])

    print(transform_file(source, target, transform, "threshold draws"))


if __name__ == "__main__":
    main(sys.argv[1:])
