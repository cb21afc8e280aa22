import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

CORNERS = ("typical", "slow_hot", "fast_cold")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


class MarginError(ValueError):
    """Raised when a run, a table of values or the configuration cannot be read."""


# READING

def read_values(path):
    """Rows of a signoff values.csv as a list of dicts, each value a float."""
    if not os.path.isfile(path):
        raise MarginError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames[:5]) != VALUE_COLUMNS:
            raise MarginError(f"{path}: expected the columns {', '.join(VALUE_COLUMNS)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path} line {number}: cannot read the value '{line['value']}'") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise MarginError(f"{path} line {number}: incomplete row")
            rows.append({**{key: line[key] for key in VALUE_COLUMNS}, "value": value})
    return rows


def by_corner(rows):
    """{(row, corner): (value, where)}, the corner being the first word of where."""
    table = {}
    for line in rows:
        corner = line["where"].split()[0]
        key = (line["row"], corner)
        if key in table:
            raise MarginError(f"row {line['row']} has two figures at {corner}")
        table[key] = (line["value"], line["where"])
    return table


def read_status(path):
    if not os.path.isfile(path):
        raise MarginError(f"{path} is missing")
    text = open(path).read().strip()
    if not re.fullmatch(r"\d+", text):
        raise MarginError(f"{path}: '{text}' is not an exit code")
    return int(text)


def read_cpu(run_folder):
    """CPU seconds printed by the bench of a run folder, summed over its command.log files.

    A run holds one log for each combination of the --at values with the at of the bench's rows.
    """
    logs = sorted(glob.glob(os.path.join(run_folder, "spec", "*", "*", "command.log")))
    if not logs:
        raise MarginError(f"{run_folder}: no command.log")
    total = 0.0
    for log in logs:
        found = re.findall(r"^cpu_s\s*=\s*(\S+)\s*$", open(log).read(), re.MULTILINE)
        if len(found) != 1:
            raise MarginError(f"{log}: expected one cpu_s line, found {len(found)}")
        try:
            total += float(found[0])
        except ValueError:
            raise MarginError(f"{log}: cannot read cpu_s '{found[0]}'") from None
    return total


def read_specs(config):
    """Rows of a signoff configuration and its included files, in order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    specs = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        specs += read_specs(name)
    for spec in data.get("spec", []):
        if "figure" not in spec or ("min" not in spec and "max" not in spec and not spec.get("stretch")):
            raise MarginError(f"{config}: row {spec.get('name')} has no figure or no limit")
        specs.append(spec)
    return specs


# MARGINS

def margin(spec, value):
    """Distance from the figure to its nearer limit, negative when the limit is missed."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        return None
    return min(distances)


def least_margin(spec, values):
    """Least margin over the corners' figures, with the corners that give it."""
    found = {corner: margin(spec, value) for corner, value in values.items()}
    if not found or None in found.values():
        return None, None
    least = min(found.values())
    corners = [corner for corner in CORNERS if corner in found and found[corner] == least]
    if len(corners) == len(CORNERS):
        return least, "every corner"
    return least, ", ".join(corners)


def moved(before, after):
    """Change of a margin in the row's unit and as a share of the first margin (None where it is 0)."""
    change = after - before
    share = None if before == 0 else 100.0 * change / abs(before)
    return change, share


# GATHERING THE RUNS

def gather(status_paths):
    """Rows and a run list from status files named FOLDER/BENCH/CORNER.status."""
    rows, runs = [], []
    for path in status_paths:
        bench = os.path.basename(os.path.dirname(path))
        corner = os.path.basename(path)[: -len(".status")]
        folder = path[: -len(".status")]
        run = {"bench": bench, "corner": corner, "status": None, "cpu_s": None, "problem": ""}
        runs.append(run)
        try:
            run["status"] = read_status(path)
            if run["status"] == 0:
                run["cpu_s"] = read_cpu(folder)
            else:
                try:
                    run["cpu_s"] = read_cpu(folder)
                except MarginError:
                    pass
            values = os.path.join(folder, "spec", "values.csv")
            if run["status"] == 0 or os.path.isfile(values):
                for line in read_values(values):
                    rows.append({**line, "bench": bench})
        except MarginError as error:
            run["problem"] = str(error)
    return rows, runs


def failed(run):
    return run["status"] != 0 or run["problem"] != ""


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(VALUE_COLUMNS + ("bench",))
        for line in rows:
            writer.writerow([line[key] for key in VALUE_COLUMNS + ("bench",)])


def run_table(runs, no_wire):
    lines = ["| Bench | Corner | Exit | CPU (s) | Note |", "|---|---|---|---|---|"]
    for run in runs:
        status = "" if run["status"] is None else str(run["status"])
        cpu = "" if run["cpu_s"] is None else f"{run['cpu_s']:.1f}"
        note = run["problem"] or ("failed" if run["status"] else "")
        lines.append(f"| {run['bench']} | {run['corner']} | {status} | {cpu} | {note} |")
    for bench in no_wire:
        lines.append(f"| {bench} | | | | Icarus only, no wire, not run |")
    total = sum(run["cpu_s"] or 0.0 for run in runs)
    lines.append(f"\nCPU over the runs: {total / 60:.1f} CPU-minutes\n")
    return "\n".join(lines)


# DATASHEET TABLE

def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return "none (stretch)"


def corner_figures(table, name):
    return {corner: table[(name, corner)][0] for corner in CORNERS if (name, corner) in table}


def judged(spec, values):
    """Figures at the corners that the row is judged at."""
    return {corner: value for corner, value in values.items() if corner in spec.get("corners", CORNERS)}


def corner_places(table, name):
    """Where each corner's figure was taken, with the wire load left out."""
    places = {}
    for corner in CORNERS:
        if (name, corner) in table:
            words = table[(name, corner)][1].split()
            places[corner] = " ".join(word for word in words if not word.startswith("cwire="))
    return places


def figures_text(values, places):
    if len(values) == len(CORNERS):
        return " / ".join(number(values[corner]) for corner in CORNERS)
    return ", ".join(f"{number(values[corner])} ({places[corner]})" for corner in CORNERS if corner in values)


def datasheet(specs, reference, doubled, absent, no_wire):
    """Markdown rows: limit, figures at both loads, least margin at each and how far it moved."""
    lines = [
        "| Row | Unit | Limit | 0.15 fF (typical / slow_hot / fast_cold) | 0.3 fF (typical / slow_hot / fast_cold) "
        "| Least margin at 0.15 fF | Least margin at 0.3 fF | Moved | Moved (% of margin) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        before = judged(spec, corner_figures(reference, name))
        after = judged(spec, corner_figures(doubled, name))
        cells = [name + (" (stretch)" if spec.get("stretch") else ""), unit, limit_text(spec),
                 figures_text(before, corner_places(reference, name)) if before else "not measured"]
        if bench in no_wire:
            cells.append("no wire (Icarus), not run")
            after = {}
        elif bench in absent:
            cells.append(absent[bench])
            after = {}
        elif not after:
            cells.append("no figure")
        else:
            cells.append(figures_text(after, corner_places(doubled, name)))
        least_before, corner_before = least_margin(spec, before) if before else (None, None)
        least_after, corner_after = least_margin(spec, after) if after else (None, None)
        if least_before is None:
            cells += ["", "", "", ""]
        elif least_after is None:
            cells += [f"{number(least_before)} ({corner_before})", "", "", ""]
        else:
            change, share = moved(least_before, least_after)
            cells += [f"{number(least_before)} ({corner_before})", f"{number(least_after)} ({corner_after})",
                      number(change) if change == 0 else f"{change:+.3g}",
                      "" if share is None else ("0" if change == 0 else f"{share:+.1f}")]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def missed(specs, table):
    """Rows with a limit whose figure misses it at some corner of the table, stretch rows left out."""
    found = []
    for spec in specs:
        if spec.get("stretch"):
            continue
        values = judged(spec, corner_figures(table, spec["name"]))
        least, corner = least_margin(spec, values) if values else (None, None)
        if least is not None and least < 0:
            found.append((spec["name"], corner, values[corner]))
    return found


# COMMAND LINE

def pairs(texts):
    result = {}
    for text in texts:
        bench, separator, reason = text.partition("=")
        if not separator or not bench or not reason:
            raise MarginError(f"'{text}' is not BENCH=REASON")
        result[bench] = reason
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margin_table.py")
    commands = parser.add_subparsers(dest="command", required=True)
    gathering = commands.add_parser("gather", help="collect the runs of make margins")
    gathering.add_argument("status", nargs="+")
    gathering.add_argument("--no-wire", nargs="*", default=[])
    gathering.add_argument("--csv", required=True)
    gathering.add_argument("--table", required=True)
    sheet = commands.add_parser("datasheet", help="margin table for the datasheet")
    sheet.add_argument("--config", required=True)
    sheet.add_argument("--reference", required=True, help="values.csv at the corner's cwire")
    sheet.add_argument("--doubled", required=True, help="values.csv gathered at twice the wire")
    sheet.add_argument("--absent", nargs="*", default=[], help="BENCH=REASON for benches not run")
    sheet.add_argument("--no-wire", nargs="*", default=[])
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "gather":
            rows, runs = gather(arguments.status)
            write_rows(arguments.csv, rows)
            text = run_table(runs, arguments.no_wire)
            with open(arguments.table, "w") as handle:
                handle.write(text)
            print(text)
            bad = [run for run in runs if failed(run)]
            for run in bad:
                print(f"note: {run['bench']} at {run['corner']} failed: {run['problem'] or 'exit ' + str(run['status'])}")
            return 1 if bad else 0
        specs = read_specs(arguments.config)
        reference = by_corner(read_values(arguments.reference))
        doubled = by_corner(read_values(arguments.doubled))
        print(datasheet(specs, reference, doubled, pairs(arguments.absent), set(arguments.no_wire)), end="")
        for name, corner, value in missed(specs, doubled):
            print(f"note: {name} misses its limit at {corner} with {number(value)}")
        return 0
    except MarginError as error:
        print(f"margin_table: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
