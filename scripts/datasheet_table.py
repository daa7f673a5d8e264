#!/usr/bin/env python3
"""Write the datasheet's table of rows from the values.csv of sign-off runs, between the markers in doc/datasheet.md."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- rows: written by scripts/datasheet_table.py -->"
END = "<!-- end of rows -->"

# Where each bench's figure comes from
SOURCES = {
    "model_sndr": "model",
    "model_offset": "model, offset from extracted ota1",
    "model_agree": "transistors and model",
    "sdm_track": "transistors",
    "cal_tb": "RTL on the model",
    "cal_reset": "RTL",
    "cal_flow": "routed logic",
    "decim_flow": "routed logic",
    "decim_response": "RTL coefficients",
    "decim_tb": "RTL",
    "decim_reset": "RTL",
    "decim_sndr": "RTL on the model",
}
EXTRACTED = {"ota1_gain", "ota1_ac", "ota1_settle", "ota1_cm", "ota1_noise", "trim_sweep",
             "ota2_ac", "ota2_cm", "comp_tb"}


class TableError(ValueError):
    pass


def specs(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    found = []
    data = tomllib.loads(Path(config).read_text())
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += specs(ROOT / path)
    return found + data.get("spec", [])


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (row, where, value)")
        for number, line in enumerate(reader, 2):
            corner = (line["where"] or "").split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: no corner in {line['where']!r}")
            try:
                values[line["row"]][corner].append(float(line["value"]))
            except ValueError:
                raise TableError(f"{path}:{number}: {line['value']!r} is no number") from None
    return values


def margin(spec, value):
    gaps = []
    if "min" in spec:
        gaps.append(value - spec["min"])
    if "max" in spec:
        gaps.append(spec["max"] - value)
    return min(gaps) if gaps else None


def worst(spec, found):
    if "min" not in spec and "max" not in spec:
        return None
    return min(found, key=lambda value: margin(spec, value))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return "reported"


def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value)}"
    return f"{value:.4g}"


def signed(value):
    text = number(value)
    return text if text.startswith("-") else "+" + text


def cell(spec, found):
    if not found:
        return "not run"
    if "min" not in spec and "max" not in spec:
        return f"{number(min(found))} to {number(max(found))}" if len(found) > 1 else number(found[0])
    value = worst(spec, found)
    return f"{number(value)} ({signed(float(f'{margin(spec, value):.3g}'))})"


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted" if bench in EXTRACTED else "schematic"


def state(spec, found, pending, name):
    if f"{name}:spec:{spec['name']}" in pending:
        return "pending"
    values = [value for corner in found.values() for value in corner]
    if not values:
        return "not run"
    if "min" not in spec and "max" not in spec:
        return "reported"
    met = all(margin(spec, value) >= 0 for value in values)
    if met:
        return "met"
    return "stretch, missed" if spec.get("stretch") else "missed"


def table(config, values, run, pending):
    name = Path(config).stem
    lines = ["| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs(config):
        found = values.get(spec["name"], {})
        corners = [cell(spec, found.get(corner, [])) if corner in spec.get("corners", CORNERS) else "n/a"
                   for corner in CORNERS]
        what = spec.get("about", "").split(";")[0].split(". ")[0]
        lines.append(f"| {spec['name']} | {what} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(corners) + f" | {source(spec)} | {state(spec, found, pending, name)} |")
    return [f"Run: {run}.", ""] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--values", nargs=2, action="append", metavar=("CONFIG", "VALUES_CSV"), required=True)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    try:
        text = Path(args.doc).read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise TableError(f"{args.doc}: the row markers must appear once each")
        lines = []
        for config, path in args.values:
            lines += [f"**{Path(config).stem}**", ""] + table(ROOT / config, read_values(path), args.run, pending) + [""]
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(args.doc).write_text(head + BEGIN + "\n" + "\n".join(lines) + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
