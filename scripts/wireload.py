#!/usr/bin/env python3
"""Add the estimated wire loads of a cell to its schematic netlist, for simulation only."""

import re
import sys
from pathlib import Path


def read_loads(path):
    loads = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise SystemExit(f"{path}:{number}: expected 'net cap_fF', got {line!r}")
        net, value = fields
        try:
            farads = float(value) * 1e-15
        except ValueError:
            raise SystemExit(f"{path}:{number}: {value!r} is not a capacitance in fF")
        if farads <= 0:
            raise SystemExit(f"{path}:{number}: a wire load must be positive")
        loads.append((net, farads))
    return loads


def add_loads(netlist, loads, ground):
    lines = netlist.splitlines()
    ends = [i for i, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(ends) != 1:
        raise SystemExit("the netlist must hold exactly one subcircuit")
    nets = set()
    for line in lines[: ends[0]]:
        if line and line[0] not in "*.+":
            nets.update(line.split()[1:])
        elif line.lower().startswith(".subckt"):
            nets.update(line.split()[2:])
    missing = [net for net, _ in loads if net not in nets]
    if missing:
        raise SystemExit(f"wire loads name nets that the cell lacks: {' '.join(missing)}")
    cards = ["* estimated wire loads"]
    cards += [f"Cwire_{index} {net} {ground} {farads:.4g}" for index, (net, farads) in enumerate(loads)]
    return "\n".join(lines[: ends[0]] + cards + lines[ends[0]:]) + "\n"


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: wireload.py NETLIST LOADS GROUND OUT")
    netlist, loads, ground, out = sys.argv[1:]
    text = add_loads(Path(netlist).read_text(), read_loads(loads), ground)
    Path(out).write_text(text)


if __name__ == "__main__":
    main()
