"""Fold Magic's finger-by-finger MOS devices back into one instance with ng."""

import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TWO_TERMINAL_MODELS = {"cap_cmim": 2, "rppd": 3, "rhigh": 3, "rsil": 3}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z0-9_.\[\]<>:#$/\\-]+$")


class FoldError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: cannot read the number '{text}'")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_number(value, unit):
    return f"{value / SUFFIX[unit]:.6g}{unit}"


def logical_lines(text):
    """Join continuation lines, keeping the first line's number for messages."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number_}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number_, line])
    return lines


def parse_instance(tokens, where):
    params = {}
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise FoldError(f"{where}: broken parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise FoldError(f"{where}: '{token}' follows the parameters")
        else:
            if not NAME.match(token):
                raise FoldError(f"{where}: cannot read the node or model '{token}'")
            nodes.append(token)
    if len(nodes) < 2:
        raise FoldError(f"{where}: no model")
    return nodes[:-1], nodes[-1], params


def fold(text):
    """Return the folded netlist and a summary (devices in, devices out, capacitors)."""
    out = []
    groups = {}
    order = []
    fingers = 0
    capacitors = 0
    inside = False
    ended = False

    for number_, line in logical_lines(text):
        where = f"line {number_}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(("text", line))
            continue
        tokens = stripped.split()
        head = tokens[0].lower()

        if head == ".subckt":
            if inside or len(tokens) < 2:
                raise FoldError(f"{where}: unexpected .subckt")
            inside = True
            out.append(("text", line))
            continue
        if head == ".ends":
            if not inside:
                raise FoldError(f"{where}: .ends without .subckt")
            inside = False
            ended = True
            out.append(("mos", None))
            out.append(("text", line))
            continue
        if not inside:
            raise FoldError(f"{where}: '{stripped}' outside the subcircuit")

        if head[0] in "cr" and not head.startswith("."):
            if len(tokens) != 4:
                raise FoldError(f"{where}: a capacitor or resistor needs two nodes and a value")
            for node in tokens[1:3]:
                if not NAME.match(node):
                    raise FoldError(f"{where}: cannot read the node '{node}'")
            number(tokens[3], where)
            if head[0] == "c":
                capacitors += 1
            out.append(("text", line))
            continue

        if head[0] != "x":
            raise FoldError(f"{where}: cannot fold the element '{tokens[0]}'")
        nodes, model, params = parse_instance(tokens, where)

        if model in TWO_TERMINAL_MODELS:
            if len(nodes) != TWO_TERMINAL_MODELS[model]:
                raise FoldError(f"{where}: {model} needs {TWO_TERMINAL_MODELS[model]} nodes")
            out.append(("text", line))
            continue
        if model not in MOS_MODELS:
            raise FoldError(f"{where}: unknown model '{model}'")
        if len(nodes) != 4:
            raise FoldError(f"{where}: {model} needs four nodes")
        for key in ("w", "l"):
            if key not in params:
                raise FoldError(f"{where}: {model} without {key}")
        if number(params.get("m", "1"), where) != 1 or number(params.get("ng", "1"), where) != 1:
            raise FoldError(f"{where}: expected one finger per device, found m or ng")

        drain, gate, source, bulk = nodes
        width = number(params["w"], where)
        length = number(params["l"], where)
        geometry = {key: number(params.get(key, "0"), where) for key in ("ad", "as", "pd", "ps")}
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in ("w", "l", "ad", "as", "pd", "ps", "m", "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), round(length * 1e9), round(width * 1e9), rest)
        if key not in groups:
            groups[key] = {"name": tokens[0], "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "w": 0.0, "l": length, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "rest": rest}
            order.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["w"] += width
        group["ng"] += 1
        group["ad"] += geometry["as" if swapped else "ad"]
        group["as"] += geometry["ad" if swapped else "as"]
        group["pd"] += geometry["ps" if swapped else "pd"]
        group["ps"] += geometry["pd" if swapped else "ps"]
        fingers += 1

    if inside or not ended:
        raise FoldError("the netlist has no complete subcircuit")

    folded = []
    for key in order:
        g = groups[key]
        extra = " ".join(f"{k}={v}" for k, v in g["rest"])
        folded.append(
            f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['bulk']} {g['model']} "
            f"w={format_number(g['w'], 'u')} l={format_number(g['l'], 'u')} ng={g['ng']} "
            f"ad={format_number(g['ad'], 'p')} pd={format_number(g['pd'], 'u')} "
            f"as={format_number(g['as'], 'p')} ps={format_number(g['ps'], 'u')}"
            + (f" {extra}" if extra else ""))

    lines = ["* written by scripts/fold_extracted.py: parallel fingers folded into one device with ng"]
    for kind, line in out:
        if kind == "mos":
            lines.extend(folded)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", (fingers, len(order), capacitors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("folded")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        result, (fingers, devices, capacitors) = fold(text)
    except (OSError, FoldError) as error:
        sys.exit(f"fold_extracted: {args.extracted}: {error}")
    with open(args.folded, "w") as handle:
        handle.write(result)
    print(f"fold_extracted: {fingers} fingers into {devices} devices, {capacitors} capacitors kept")


if __name__ == "__main__":
    main()
