#!/usr/bin/env python3
"""Estimate the area of each modulator block from its capacitors and devices."""

import argparse
import re
import sys
from pathlib import Path

# Wiring and spacing allowances, chosen so that the estimate of ota1 lands on its drawn area
CAP_FACTOR = 1.3
DEVICE_FACTOR = 8.0
DEVICE_EACH = 10.0  # um2 of diffusion, contacts and spacing a device
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_cells(paths):
    """Capacitor and device area (um2) of each subcircuit, and the cells it instantiates."""
    cells = {}
    for path in paths:
        name = None
        for count, line in enumerate(Path(path).read_text().splitlines(), 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            where = f"{path}:{count}"
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1].lower()
                cells[name] = {"cap": 0.0, "device": 0.0, "count": 0, "children": []}
                continue
            if keyword == ".ends":
                name = None
                continue
            if name is None or keyword[0] in "rcl":
                continue  # wire loads and parasitics take no area of their own
            if keyword[0] != "x" or fields[0].startswith("+"):
                raise SystemExit(f"{where}: cannot read {line.strip()!r}")
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            model = [field for field in fields[1:] if "=" not in field][-1].lower()
            try:
                size = {key: number(params[key]) for key in ("w", "l") if key in params}
                multiplier = number(params.get("m", "1"))
            except ValueError as error:
                raise SystemExit(f"{where}: {error}")
            if model in ("cap_cmim", "rppd") or model in MOS:
                if set(size) != {"w", "l"}:
                    raise SystemExit(f"{where}: {model} without w and l")
                # The netlist's w is the total of all fingers, so ng is not multiplied in.
                area = size["w"] * size["l"] * multiplier * 1e12
                cells[name]["cap" if model == "cap_cmim" else "device"] += area
                cells[name]["count"] += int(multiplier)
            else:
                cells[name]["children"].append((model, int(multiplier)))
    return cells


def flatten(cells, name, seen=()):
    if name not in cells:
        raise SystemExit(f"no netlist holds the subcircuit {name}")
    if name in seen:
        raise SystemExit(f"{name} instantiates itself")
    cell = cells[name]
    cap, device, devices = cell["cap"], cell["device"], cell["count"]
    for child, count in cell["children"]:
        child_cap, child_device, child_devices = flatten(cells, child, seen + (name,))
        cap += count * child_cap
        device += count * child_device
        devices += count * child_devices
    return cap, device, devices


def estimate(cap, device, devices):
    return CAP_FACTOR * cap + DEVICE_FACTOR * device + DEVICE_EACH * devices


def sdm_blocks(path):
    """Cell names of the modulator's instances, in netlist order."""
    blocks = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            blocks.append([field for field in fields if "=" not in field][-1].lower())
    if not blocks:
        raise SystemExit(f"{path}: no instances")
    return blocks


def drawn_area(gds):
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lvs", default="build/lvs")
    parser.add_argument("--layouts", default="build/layout", help="folder of the drawn cells' GDS")
    args = parser.parse_args()

    paths = sorted(Path(args.lvs).glob("*.spice")) + [Path("spice/sc1.spice"), Path("spice/sc2.spice")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing or len(paths) == 2:
        raise SystemExit(f"missing netlists: {' '.join(missing) or args.lvs + '/*.spice'}")
    cells = read_cells(paths)
    blocks = list(dict.fromkeys(sdm_blocks("spice/sdm.spice")))

    print(f"estimate = {CAP_FACTOR} x capacitor area + {DEVICE_FACTOR} x device area (w x l x m) "
          f"+ {DEVICE_EACH} um2 a device, um2")
    print(f"{'block':<10}{'devices':>8}{'capacitor':>12}{'device':>10}{'estimate':>12}{'drawn':>24}")
    totals = [0, 0.0, 0.0, 0.0]
    area = 0.0
    for block in blocks:
        cap, device, devices = flatten(cells, block)
        row = (devices, cap, device, estimate(cap, device, devices))
        totals = [total + value for total, value in zip(totals, row)]
        gds = Path(args.layouts) / f"{block}.gds"
        if gds.is_file():
            width, height = drawn_area(gds)
            drawn = f"{width:.1f} x {height:.1f} = {width * height:.0f}"
            area += width * height
        else:
            drawn = "-"
            area += row[3]
        print(f"{block:<10}{row[0]:>8}{row[1]:>12.0f}{row[2]:>10.0f}{row[3]:>12.0f}{drawn:>24}")
    print(f"{'total':<10}{totals[0]:>8}{totals[1]:>12.0f}{totals[2]:>10.0f}{totals[3]:>12.0f}")
    print(f"drawn where drawn, estimate elsewhere = {area:.0f} um2")

    # CALIBRATION AGAINST THE DRAWN OTA1
    gds = Path(args.layouts) / "ota1.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout; run make layout")
    width, height = drawn_area(gds)
    cap, device, devices = flatten(cells, "ota1")
    print(f"ota1 estimate / drawn = {estimate(cap, device, devices) / (width * height):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
