"""Area of the analog blocks from their fins, gates and capacitors on the kit's pitches."""

import glob
import math
import os
import re
import sys
import tomllib

FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
ROW_HEIGHT_UM = 0.270
SITE = "asap7sc7p5t"
DRAWN_LENGTH_M = 20e-9
KIT_MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")}

# Density references in the kit's cell library
NARROW_CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")
WIDE_CELLS = ("INVx13_ASAP7_75t_R", "BUFx16f_ASAP7_75t_R")
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.cdl"
KIT_CELL_LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"

# MOS capacitor, from benches/gate_capacitance.sp at typical
# Every capacitor is taken as nmos_lvt gates with 0.3 V across the oxide. Of the kit's four
# flavours it leaks least there (0.017 pA a fin against 0.67 for pmos_slvt), which keeps the
# leak of the 15 pF filter capacitor near 6 nA instead of 0.2 uA.
CAP_PER_FIN_F = 0.0455e-15
CAP_DEVICE = "nmos_lvt at 0.3 V"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class AreaError(ValueError):
    """Raised when a netlist or a kit file cannot give the area."""


# NETLIST

def number(text):
    """A SPICE number with an optional scale suffix (20n, 1.5e-16, 8.5k, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """(line number, fields) of every statement, with comments dropped and + lines joined."""
    statements = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise AreaError(f"line {index}: continuation with nothing before it")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((index, line.split()))
    return statements


def passive_value(text, scale, number_of_line):
    """Value of a scaled R or C ({8.5k*rscale}); None for a wire load ({cwire})."""
    body = text.strip()
    if body.startswith("{") != body.endswith("}"):
        raise AreaError(f"line {number_of_line}: unbalanced braces in '{text}'")
    body = body.strip("{}").replace(" ", "").lower()
    if body == "cwire":
        return None
    value, _, factor = body.partition("*")
    if factor and factor != scale:
        raise AreaError(f"line {number_of_line}: '{text}' is scaled by {factor}, not {scale}")
    try:
        return number(value)
    except AreaError:
        raise AreaError(f"line {number_of_line}: cannot read the value '{text}'") from None


def transistor(fields, number_of_line):
    """(fins, gates) of a kit FinFET: nfin fins a gate, nf gates a device, m devices."""
    if len(fields) < 6:
        raise AreaError(f"line {number_of_line}: a transistor needs four nodes and a model")
    model = fields[5].lower()
    if model not in KIT_MODELS:
        raise AreaError(f"line {number_of_line}: '{fields[5]}' is not a kit device")
    parameters = {}
    for item in fields[6:]:
        name, equals, value = item.partition("=")
        if not equals:
            raise AreaError(f"line {number_of_line}: cannot read the parameter '{item}'")
        parameters[name.lower()] = value
    if "nfin" not in parameters:
        raise AreaError(f"line {number_of_line}: no nfin")
    length = number(parameters.get("l", "20n"))
    if not math.isclose(length, DRAWN_LENGTH_M, rel_tol=1e-6):
        raise AreaError(f"line {number_of_line}: l = {parameters['l']}, the kit draws only 20 nm")
    counts = []
    for name, default in (("nfin", None), ("nf", "1"), ("m", "1")):
        value = number(parameters.get(name, default))
        if value != int(value) or value < 1:
            raise AreaError(f"line {number_of_line}: {name} = {parameters.get(name)} is not a whole count")
        counts.append(int(value))
    fins, fingers, multiplier = counts
    return fins * fingers * multiplier, fingers * multiplier


def parse_subcircuits(text, source="netlist"):
    """Subcircuits of a block file as {name: contents}.

    contents holds devices (count), fins, gates, capacitors (list of farads), resistors (list of
    ohms), wires (count) and instances (list of subcircuit names).
    """
    circuits = {}
    current = None
    for number_of_line, fields in logical_lines(text):
        keyword = fields[0].lower()
        where = f"{source}: line {number_of_line}"
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current}")
            if len(fields) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = fields[1].lower()
            if current in circuits:
                raise AreaError(f"{where}: {current} defined twice")
            circuits[current] = {"devices": 0, "fins": 0, "gates": 0, "capacitors": [], "resistors": [],
                                 "wires": 0, "instances": []}
            continue
        if keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends without .subckt")
            current = None
            continue
        if current is None:
            raise AreaError(f"{where}: '{fields[0]}' outside a subcircuit")
        contents = circuits[current]
        try:
            if keyword[0] in "nm":
                fins, gates = transistor(fields, number_of_line)
                contents["devices"] += 1
                contents["fins"] += fins
                contents["gates"] += gates
            elif keyword[0] == "c" and len(fields) == 4:
                value = passive_value(fields[3], "cscale", number_of_line)
                if value is None:
                    contents["wires"] += 1
                else:
                    contents["capacitors"].append(value)
            elif keyword[0] == "r" and len(fields) == 4:
                contents["resistors"].append(passive_value(fields[3], "rscale", number_of_line))
            elif keyword[0] == "x" and len(fields) >= 2:
                contents["instances"].append(fields[-1].lower())
            else:
                raise AreaError(f"line {number_of_line}: cannot read '{' '.join(fields)}'")
        except AreaError as error:
            raise AreaError(f"{source}: {error}") from None
    if current is not None:
        raise AreaError(f"{source}: {current} has no .ends")
    if not circuits:
        raise AreaError(f"{source}: no subcircuit")
    return circuits


def instance_counts(circuits, top, leaves):
    """How many times each leaf is placed under top."""
    counts = dict.fromkeys(leaves, 0)

    def walk(name, times, path):
        if name not in circuits:
            raise AreaError(f"{' / '.join(path)} places {name}, which no block file defines")
        if name in path:
            raise AreaError(f"{name} places itself ({' / '.join(path)})")
        if name in counts:
            counts[name] += times
            return
        contents = circuits[name]
        if contents["devices"] or contents["capacitors"] or contents["resistors"]:
            raise AreaError(f"{name} is not a leaf but holds devices, capacitors or resistors")
        for child in contents["instances"]:
            walk(child, times, path + [name])

    walk(top, 1, [])
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise AreaError(f"{', '.join(missing)} not placed under {top}")
    return counts


# KIT

def slot_um2():
    """One fin under one gate: fin pitch times contacted gate pitch."""
    return FIN_PITCH_UM * GATE_PITCH_UM


def kit_site(lef_text):
    """Width and height of the core site in um, checked against the pitches of this module."""
    match = re.search(rf"SITE\s+{SITE}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.S)
    if not match:
        raise AreaError(f"no SITE {SITE} with a SIZE in the cell LEF")
    width, height = float(match.group(1)), float(match.group(2))
    if not math.isclose(width, GATE_PITCH_UM, rel_tol=1e-6) or not math.isclose(height, ROW_HEIGHT_UM, rel_tol=1e-6):
        raise AreaError(f"site is {width} by {height} um, expected {GATE_PITCH_UM} by {ROW_HEIGHT_UM}")
    return width, height


def kit_cell_fins(cdl_text, cell):
    """Fins of a kit cell's transistors, each checked to carry 27 nm of drawn width a fin."""
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?$(.*?)^\.ENDS", cdl_text, re.S | re.M | re.I)
    if not match:
        raise AreaError(f"{cell} not in the kit netlist")
    fins = 0
    for line in match.group(1).splitlines():
        if not line.strip().upper().startswith("M"):
            continue
        found = re.search(r"\bw=(\S+).*\bnfin=(\d+)", line, re.I)
        if not found:
            raise AreaError(f"{cell}: cannot read width and fins of '{line.strip()}'")
        width, count = number(found.group(1)), int(found.group(2))
        if not math.isclose(width / count, FIN_PITCH_UM * 1e-6, rel_tol=1e-3):
            raise AreaError(f"{cell}: {width * 1e9:.0f} nm over {count} fins is not {FIN_PITCH_UM * 1e3:.0f} nm a fin")
        fins += count
    if fins == 0:
        raise AreaError(f"{cell}: no transistor in the kit netlist")
    return fins


def kit_cell_area_um2(lef_text, cell):
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.S | re.M)
    if not match:
        raise AreaError(f"{cell} has no SIZE in the cell LEF")
    return float(match.group(1)) * float(match.group(2))


def density_ratio(cdl_text, lef_text, cell):
    """Cell area over the area its fins take at one slot each."""
    return kit_cell_area_um2(lef_text, cell) / (kit_cell_fins(cdl_text, cell) * slot_um2())


# BLOCK AREA

def block_area(contents, instances, overhead, cap_per_fin_f):
    """Per-block figures for all of its instances; areas in um^2."""
    capacitance = sum(contents["capacitors"]) * instances
    device_um2 = contents["fins"] * instances * slot_um2() * overhead
    capacitor_um2 = capacitance / cap_per_fin_f * slot_um2() * overhead
    return {
        "instances": instances,
        "devices": contents["devices"] * instances,
        "fins": contents["fins"] * instances,
        "gates": contents["gates"] * instances,
        "device_um2": device_um2,
        "capacitance_pf": capacitance * 1e12,
        "capacitor_um2": capacitor_um2,
        "resistors": len(contents["resistors"]) * instances,
        "resistance_kohm": sum(contents["resistors"]) * instances / 1e3,
        "total_um2": device_um2 + capacitor_um2,
    }


def design_area(circuits, leaves, top, overhead, cap_per_fin_f):
    counts = instance_counts(circuits, top, leaves)
    return {leaf: block_area(circuits[leaf], counts[leaf], overhead, cap_per_fin_f) for leaf in leaves}


def table(blocks):
    rows = ["| Block | Instances | Devices | Fins | Device area (um^2) | Capacitance (pF) | Capacitor area (um^2) "
            "| Resistors, left out (kohm) | Total (um^2) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name, row in blocks.items():
        rows.append(f"| {name} | {row['instances']} | {row['devices']} | {row['fins']} | {row['device_um2']:.1f} "
                    f"| {row['capacitance_pf']:.3f} | {row['capacitor_um2']:.1f} | {row['resistors']} "
                    f"({row['resistance_kohm']:.1f}) | {row['total_um2']:.1f} |")
    total = {key: sum(row[key] for row in blocks.values())
             for key in ("devices", "fins", "device_um2", "capacitance_pf", "capacitor_um2", "resistors",
                         "resistance_kohm", "total_um2")}
    rows.append(f"| all | | {total['devices']} | {total['fins']} | {total['device_um2']:.1f} "
                f"| {total['capacitance_pf']:.3f} | {total['capacitor_um2']:.1f} | {total['resistors']} "
                f"({total['resistance_kohm']:.1f}) | {total['total_um2']:.1f} |")
    return rows, total


# COMMAND

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from None


def library(config_path):
    """Leaf cells and their file pattern from the configuration's [library]."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read {config_path}: {error}") from None
    section = config.get("library", {})
    cells, patterns = section.get("cells"), section.get("schematic")
    if not cells or not patterns or len(patterns) != 1:
        raise AreaError(f"{config_path}: [library] needs cells and one schematic pattern")
    return [cell.lower() for cell in cells], patterns[0]


def block_files(leaves, pattern):
    """Subcircuits of every block file beside the leaves, each leaf checked to be in its own file.

    The levels above the leaves are read too, because they say how often each leaf is placed.
    """
    circuits = {}
    folder = os.path.dirname(pattern.format(cell=leaves[0]))
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        for name, contents in parse_subcircuits(read(path), path).items():
            if name in circuits:
                raise AreaError(f"{name} is defined in two block files")
            circuits[name] = dict(contents, path=path)
    for leaf in leaves:
        expected = pattern.format(cell=leaf)
        if circuits.get(leaf, {}).get("path") != expected:
            raise AreaError(f"{leaf} is not defined in {expected}")
    return circuits


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python -m altone.area CONFIG [TOP]", file=sys.stderr)
        return 2
    top = argv[2].lower() if len(argv) == 3 else "altone"
    try:
        pdk, flow = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
        if not pdk or not flow:
            raise AreaError("PDK_ROOT and FLOW_HOME must name the kit and the flow")
        cdl = read(os.path.join(pdk, KIT_NETLIST))
        lef = read(os.path.join(flow, KIT_CELL_LEF))
        kit_site(lef)
        narrow = [density_ratio(cdl, lef, cell) for cell in NARROW_CELLS]
        wide = [density_ratio(cdl, lef, cell) for cell in WIDE_CELLS]
        overhead, dense = sum(narrow) / len(narrow), sum(wide) / len(wide)

        leaves, pattern = library(argv[1])
        circuits = block_files(leaves, pattern)
        blocks = design_area(circuits, leaves, top, overhead, CAP_PER_FIN_F)
        low = design_area(circuits, leaves, top, dense, CAP_PER_FIN_F)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"# slot {FIN_PITCH_UM * 1e3:.0f} nm x {GATE_PITCH_UM * 1e3:.0f} nm = {slot_um2():.6f} um^2")
    for cell, ratio in zip(NARROW_CELLS + WIDE_CELLS, narrow + wide):
        print(f"# {cell}: cell area over its fins' slots {ratio:.3f}")
    print(f"# overhead {overhead:.3f} (narrow cells), {dense:.3f} for the lower figure (wide cells)")
    print(f"# MOS capacitance {CAP_PER_FIN_F * 1e15:.4f} fF a fin ({CAP_DEVICE}), "
          f"{CAP_PER_FIN_F * 1e15 / (slot_um2() * overhead):.3f} fF/um^2 with the overhead")
    rows, total = table(blocks)
    for row in rows:
        print(row)
    low_total = sum(row["total_um2"] for row in low.values())
    print(f"area_um2 = {total['total_um2']:.1f}")
    print(f"area_wide_cell_density_um2 = {low_total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
