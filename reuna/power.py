"""Supply power of each block of the whole transistor modulator at a DC input."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .agree import PERIOD, TCLK, WARM_UP, dc_inputs
from .bitstream import TraceError, sample_bits
from .ngspice import SimulationError, run_with_retry, signoff_files

SUPPLIES = ("vdda", "vddd")
# ota1's supply current is still about 10 % high at the end of the warm-up and takes some
# 16 clocks more to settle, so the counted clocks start 24 clocks later.
SETTLE = 24
COUNTED = 32
VDIFF = 0.0
INCLUDE = ".include $ROOT/spice/sdm.spice"


class SplitError(ValueError):
    """A modulator netlist whose supply pins cannot be given to its blocks."""


def source_name(block, supply):
    return f"vp_{block}_{supply}"


def split_supplies(text):
    """The sdm subcircuit with every block's supply pins fed through its own 0 V source.

    Returns the new text and the (block, supply) pairs in the order of the netlist.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+sdm\s", line, re.I)]
    if len(heads) != 1:
        raise SplitError(f"expected one .subckt sdm, found {len(heads)}")
    head = heads[0]
    ends = next((index for index in range(head + 1, len(lines))
                 if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if ends is None:
        raise SplitError("the sdm subcircuit has no .ends")
    ports = [token.lower() for token in lines[head].split()[2:]]
    for supply in SUPPLIES:
        if supply not in ports:
            raise SplitError(f"the sdm subcircuit has no {supply.upper()} pin")

    body = lines[head + 1:ends]
    nodes_in_use = {token.lower() for line in body for token in line.split()[1:] if "=" not in token}
    pairs = []
    rewritten = []
    for number, line in enumerate(body, head + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            rewritten.append(line)
            continue
        if fields[0].startswith("+") or any(mark in line for mark in ("$", ";")):
            raise SplitError(f"line {number}: continuation or inline comment not handled: {line.strip()!r}")
        lowered = [token.lower() for token in fields]
        if not lowered[0].startswith("x"):
            if any(token in SUPPLIES for token in lowered[1:]):
                raise SplitError(f"line {number}: {fields[0]} is on a supply but is no block")
            rewritten.append(line)
            continue
        terminals = [index for index, token in enumerate(fields[1:], 1) if "=" not in token]
        if len(terminals) < 2:
            raise SplitError(f"line {number}: no cell name in {line.strip()!r}")
        block = lowered[terminals[-1]]
        supplies = [lowered[index] for index in terminals[:-1] if lowered[index] in SUPPLIES]
        for supply in supplies:
            if (block, supply) in pairs:
                raise SplitError(f"line {number}: a second {block} on {supply.upper()}; "
                                 "blocks are named by cell and must be unique")
            if f"{supply}_{block}" in nodes_in_use:
                raise SplitError(f"line {number}: node {supply}_{block} is already in use")
        for index in terminals[:-1]:
            if lowered[index] in SUPPLIES:
                fields[index] = f"{lowered[index]}_{block}"
        pairs.extend((block, supply) for supply in dict.fromkeys(supplies))
        rewritten.append(" ".join(fields))
    if not pairs:
        raise SplitError("no block of the sdm subcircuit is on a supply")

    sources = ["", "* SUPPLY SPLIT, one 0 V source per block and supply"]
    sources += [f"{source_name(block, supply)} {supply} {supply}_{block} 0" for block, supply in pairs]
    text = "\n".join(lines[:head + 1] + rewritten + sources + lines[ends:]) + "\n"
    return text, pairs


def surroundings(root):
    """The shared testbench surroundings with the split modulator written in."""
    root = Path(root)
    text = (root / "benches" / "sdm_env.spice").read_text()
    if text.count(INCLUDE) != 1:
        raise SplitError(f"sdm_env.spice holds '{INCLUDE}' {text.count(INCLUDE)} times, not once")
    split, pairs = split_supplies((root / "spice" / "sdm.spice").read_text())
    return text.replace(INCLUDE, split.rstrip("\n")).replace("$ROOT", str(root)), pairs


def currents(pairs):
    return [f"i(v.xdut.{source_name(block, supply)})" for block, supply in pairs]


def power_deck(root, max_step=None):
    header, netlist = signoff_files()
    env, pairs = surroundings(root)
    stop = TCLK + (WARM_UP + SETTLE + COUNTED) * PERIOD
    step = f" 0 {max_step:g}" if max_step else ""
    vectors = " ".join(["v(d)", "v(vdda)", "v(vddd)", "i(vdda)", "i(vddd)"] + currents(pairs))
    return f"""reuna-trim modulator supply power by block at {VDIFF:+.3f} V differential DC
.include {header}
.include {netlist}
{env}

{dc_inputs(VDIFF)}
.save {vectors}
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit powers up through
* the supply ramp before anything is measured.
.tran 1n {stop:.9e}{step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt {vectors}
quit
.endc
.end
""", pairs


def load_columns(path):
    """Named columns of a single-scale wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path}: fewer than two points")
    names = lines[0].split()
    if names[0].lower() != "time":
        raise TraceError(f"{path}: the first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise TraceError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: a point is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return columns


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear trace from start to stop."""
    # wrdata rounds the last time point, so an end within a picosecond of the trace's counts as in
    if not time[0] - 1e-12 <= start < stop <= time[-1] + 1e-12:
        raise TraceError(f"the window {start:.6g} to {stop:.6g} s is not inside the trace")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def block_power(columns, pairs, start, stop):
    """Mean power of each (block, supply) pair and of the two supply sources, in W."""
    needed = ["time"] + [f"v({supply})" for supply in SUPPLIES] + [f"i({supply})" for supply in SUPPLIES]
    needed += currents(pairs)
    missing = [name for name in needed if name not in columns]
    if missing:
        raise TraceError(f"no column for {', '.join(missing)}")
    time = columns["time"]
    parts = {}
    for (block, supply), current in zip(pairs, currents(pairs)):
        parts[block, supply] = window_mean(time, columns[f"v({supply})"] * columns[current], start, stop)
    # the source's current flows into its positive node, so a load draws a negative one
    total = sum(window_mean(time, -columns[f"v({supply})"] * columns[f"i({supply})"], start, stop)
                for supply in SUPPLIES)
    return parts, total


def report(parts, total):
    def microwatts(watts, digits=2):
        return f"{round(watts * 1e6, digits) + 0.0:.{digits}f}"  # no -0.00

    lines = [f"{block}_{supply}_uw = {microwatts(watts)}" for (block, supply), watts in parts.items()]
    for block in dict.fromkeys(block for block, _ in parts):
        lines.append(f"{block}_uw = {microwatts(sum(w for (b, _), w in parts.items() if b == block))}")
    for supply in SUPPLIES:
        lines.append(f"{supply}_uw = {microwatts(sum(w for (_, s), w in parts.items() if s == supply))}")
    parts_sum = sum(parts.values())
    lines.append(f"parts_uw = {microwatts(parts_sum)}")
    lines.append(f"total_uw = {microwatts(total)}")
    lines.append(f"unassigned_uw = {microwatts(total - parts_sum, 3)}")
    lines.append(f"power_mw = {total * 1e3:.4f}")
    return lines


def simulate(folder, root):
    """Named columns of the run, and how many runs stopped on the way."""
    pairs = power_deck(root)[1]
    stops = run_with_retry(folder, "sdm_power", lambda step: power_deck(root, step)[0], ["supply.txt"], 60)
    columns = load_columns(Path(folder) / "supply.txt")
    if "v(d)" not in columns:
        raise TraceError("supply.txt holds no v(d)")
    return columns, pairs, stops


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        print("error: SIGNOFF_VDDD is not set", file=sys.stderr)
        return 1
    start = TCLK + (WARM_UP + SETTLE) * PERIOD
    stop = start + COUNTED * PERIOD
    try:
        columns, pairs, stops = simulate(folder, root)
        parts, total = block_power(columns, pairs, start, stop)
        bits = sample_bits(columns["time"], columns["v(d)"], start + 0.75 * PERIOD, PERIOD, COUNTED, vddd / 2)
    except (SimulationError, SplitError, TraceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Every supply path runs through a block's source, so the parts must add up to the total.
    # A gap means a path the split missed, and the split cannot be trusted.
    if abs(total - sum(parts.values())) > 1e-4 * abs(total) + 1e-9:
        print(f"error: the blocks draw {sum(parts.values()) * 1e6:.3f} uW of {total * 1e6:.3f} uW",
              file=sys.stderr)
        return 1
    print("\n".join(report(parts, total)))
    print(f"ones = {int(bits.sum())}")
    print(f"stops = {stops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
