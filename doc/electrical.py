"""DAMSEL electrical table"""

import argparse
import csv
import json
import os
import re
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sources import SourceError, project_path  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
GENERATOR = "doc/electrical.py"


class TableError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not valid TOML: {error}") from error


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path} lacks the column {', '.join(missing)}")
            lines = list(reader)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=2):
        text = (line["value"] or "").strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"{path}, line {number}: value {text!r} is not a number") from error
        if value != value or value in (float("inf"), float("-inf")):
            raise TableError(f"{path}, line {number}: value {text!r} is not finite")
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not valid JSON: {error}") from error
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise TableError(f"{path} has no spec check with items and a verdict ({error})") from error
    stretch = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return {"name": report.get("name"), "verdict": verdict, "items": items,
            "stretch": stretch, "not_run": report.get("not_run", [])}


def deck_cells(path, root, seen=None):
    """Subcircuits that a deck instantiates, through the SPICE files it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            included = words[1].strip("'\"").replace("$ROOT", root)
            cells |= deck_cells(included, root, seen)
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
            if names:
                cells.add(names[-1].lower())
    return cells


def netlist_rule(config, bench, root, pending=False):
    """How a bench's figure was simulated.

    signoff's own netlist column reads "schematic" for every row of a models
    configuration, so the marking is taken from the bench instead. A bench
    that simulates the cell core, through its deck or its command's cell list,
    runs the drawn core's extraction wherever the configuration gives core an
    extracted netlist, and those benches run the whole doubler or the delay
    path around it. Every other bench (limiter, xor) runs schematic blocks.
    The model bench runs the behavioural model against the extracted core.
    A pending row may wait for a bench that is not built yet.
    """
    cells = {cell.get("name"): cell for cell in config.get("cell", [])}
    core = "extracted core" if cells.get("core", {}).get("extracted") else "schematic core"
    if bench == "model":
        return f"model against {core}"
    benches = {entry.get("name"): entry for entry in config.get("bench", [])}
    if bench not in benches:
        if pending:
            return "not built yet"
        raise TableError(f"the configuration has no bench named {bench}")
    entry = benches[bench]
    if "deck" in entry:
        simulated = deck_cells(os.path.join(root, entry["deck"]), root)
    else:
        listed = entry.get("cell", [])
        simulated = {listed} if isinstance(listed, str) else set(listed)
    return core if "core" in simulated else "schematic"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise TableError(f"row {row['name']} has neither min nor max")
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def status_text(row, report, measured):
    name = row["name"]
    if name in report["not_run"]:
        return "not run"
    if row.get("stretch"):
        if name not in report["stretch"]:
            return "stretch, not measured" if not measured else "stretch, no verdict in the report"
        return f"stretch, {report['stretch'][name]}"
    item = report["items"].get(name)
    if item is None:
        raise TableError(f"report.json gives no verdict for row {name}")
    status = {"pass": "met", "fail": "missed" if measured else "not measured"}.get(item["status"], item["status"])
    return status + (", pending" if item.get("pending") else "")


def table_rows(config, limits, values, report, root):
    own = [row for row in config.get("spec", [])]
    rows = [(row, "") for row in limits.get("spec", [])] + [(row, " (own row)") for row in own]
    lines = []
    for row, label in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        points = values.get(name, [])
        for where, _, unit in points:
            if unit != row.get("unit", unit):
                raise TableError(f"row {name} at {where}: unit {unit} against the limit's {row['unit']}")
        numbers = [value for _, value, _ in points]
        typical = [value for where, value, _ in points if where.split()[0] == "tt"]
        if numbers:
            low, high = number(min(numbers)), number(max(numbers))
            middle = number(statistics.median(typical)) if typical else "no tt point"
        else:
            low = middle = high = "not measured"
        status = status_text(row, report, bool(numbers))
        netlist = netlist_rule(config, bench, root, status.endswith("pending"))
        lines.append([name + label, limit_text(row), low, middle, high, row.get("unit", ""), netlist, status])
    return lines


def render(lines, run, folder, limits_path, verdict):
    header = ["Row", "Limit", "Min", "Typical", "Max", "Unit", "Netlist", "Run", "Status"]
    out = [f".. Generated by {GENERATOR} from {folder} and {limits_path}; do not edit.",
           "",
           f".. list-table:: Electrical characteristics, {run}",
           "   :header-rows: 1",
           "   :widths: 20 12 9 9 9 6 14 12 9",
           ""]
    for cells in [header] + [line[:7] + [run] + line[7:] for line in lines]:
        for column, cell in enumerate(cells):
            lead = "   * - " if column == 0 else "     - "
            out.append(lead + cell)
    out += ["",
            f"Typical is the tt point, or the median of the tt points where a row has several. "
            f"Min and max cover every corner, point and mismatch sample that the row runs. "
            f"signoff's verdict on the run was SIGNOFF {verdict}.",
            ""]
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table from a signoff run")
    parser.add_argument("--run", required=True, help='the run, as the table names it, e.g. "CI of commit 1234abc"')
    parser.add_argument("--folder", default="build/signoff/damsel", help="the signoff run's output folder")
    parser.add_argument("--config", default="signoff/damsel.toml")
    parser.add_argument("--out", default="doc/electrical.rst")
    parser.add_argument("--root", default=".", help="the project's root, for the benches' decks")
    args = parser.parse_args(argv[1:])

    try:
        if not os.path.isdir(args.folder):
            raise TableError(f"{args.folder} is missing: run signoff run {args.config}, or name the run's folder")
        config = read_toml(args.config)
        if "include" not in config:
            raise TableError(f"{args.config} includes no limits file")
        limits_path = config["include"]
        limits = read_toml(os.path.join(args.root, limits_path))
        print(f"electrical: limits from {limits_path}, values from {args.folder}", flush=True)
        values = read_values(args.folder)
        report = read_report(args.folder)
        lines = table_rows(config, limits, values, report, args.root)
        folder = project_path(args.folder)
    except (TableError, SourceError) as error:
        print(f"electrical: {error}", file=sys.stderr)
        return 1

    # write the table
    text = render(lines, args.run, folder, limits_path, report["verdict"])
    with open(args.out, "w") as handle:
        handle.write(text)
    for line in lines:
        print(f"electrical: {line[0]}: {line[2]} / {line[3]} / {line[4]} {line[5]}, {line[6]}, {line[7]}")
    print(f"electrical: wrote {len(lines)} rows to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
