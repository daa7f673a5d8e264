import argparse
import os
import re
import sys
from pathlib import Path

from . import cal
from .ngspice import SimulationError, run_deck, signoff_files

DECK = cal.ROOT / "benches" / "ota1_trim.sp"
FIRST_READ = 8
LAST_READ = 22
SWING = 0.45      # V, largest differential y1 read that is still linear
GAIN = 3.0        # Cf1/Cs1: input-referred offset per volt of y1 drift a clock

READ = re.compile(r"^\s*y1_(\d+)\s*=\s*(\S+)\s*$")


class OffsetError(RuntimeError):
    """A run whose reads are missing, garbled or out of the integrator's range."""


def parse_reads(text):
    reads = {}
    for line in text.splitlines():
        match = READ.match(line)
        if not match:
            continue
        clock = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise OffsetError(f"y1_{clock}: {match.group(2)} is not a number") from None
        if clock in reads:
            raise OffsetError(f"y1_{clock} read twice")
        reads[clock] = value
    missing = [clock for clock in range(FIRST_READ, LAST_READ + 1) if clock not in reads]
    if missing:
        raise OffsetError(f"no y1 read at clocks {missing}")
    for clock, value in reads.items():
        if abs(value) > SWING:
            raise OffsetError(f"y1 = {value:.3f} V at clock {clock}, outside +-{SWING} V")
    return reads


def trim_figures(reads):
    """Offset at code 32, the six bit weights and the offset at mid-range, all in V.

    Code 32 holds over clocks 8 to 10, then codes 33, 34, 36, 40, 48 and 31 over two clocks each.
    """
    offset_32 = GAIN * (reads[10] - reads[8]) / 2

    # One clock's drift still carries the reference step of its bit, but every code is read
    # over the same bit, so the step drops out of the differences.
    def drift(first):
        return reads[first + 1] - reads[first]

    base = drift(9)
    weights = [GAIN * (drift(11 + 2 * index) - base) for index in range(5)]
    weights.append(sum(weights) - GAIN * (drift(21) - base))
    vos = offset_32 - weights[5] + sum(weights) / 2
    return offset_32, weights, vos


def shift(weights, code):
    return sum(weight * ((code >> bit) & 1) - weight / 2 for bit, weight in enumerate(weights))


def deck_text(header, netlist):
    text = DECK.read_text()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", cal.ROOT)):
        text = text.replace(name, str(Path(value).resolve()))
    return text


def header_at(header, folder, temp):
    """A copy of the corner's header at another temperature, the same seed kept."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", Path(header).read_text())
    if count != 1:
        raise OffsetError(f"{header}: no single .temp line")
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text(text)
    return path


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def measure(folder, name, header, netlist, minutes):
    log = run_deck(folder, name, deck_text(header, netlist), minutes)
    return trim_figures(parse_reads(log))


# Every model parameter but the offset and the trim weights stays ideal, because this command
# makes no other block run.
def calibrate(folder, model, params, vos, weights):
    image = folder / "cal_once.vvp"
    cal.compile_logic("cal_tb", [cal.ROOT / "benches" / "cal_tb.sv", model, cal.LOGIC], image)
    values = dict(params, vos=vos)
    values.update({name: weight for name, weight in zip(cal.WEIGHT_NAMES, weights)})
    path = folder / "trimmed.params"
    cal.write_params(values, path)
    figures = cal.run_logic(image, [f"+params={path}", f"+seed={cal.seed()}", "+mode=once"],
                            folder / "cal_once.log", ["trim_code", "cal_clocks", "failures"])
    if figures["failures"]:
        raise OffsetError(f"the calibration run failed its own checks, see {folder / 'cal_once.log'}")
    return figures["trim_code"], figures["cal_clocks"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuna.offset")
    parser.add_argument("--model", type=Path, default=cal.MODEL)
    parser.add_argument("--params", type=Path, required=True, help="model parameters, ideal")
    parser.add_argument("--minutes", type=float, default=5)
    parser.add_argument("--temps", type=float, nargs="*", default=[],
                        help="temperatures (C) at which the held code is measured again")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset_run"))
        header, netlist = signoff_files()
        offset_32, weights, vos = measure(folder, "ota1_trim", header, netlist, args.minutes)
        print("trim weights in mV: " + " ".join(f"{weight * 1e3:.4f}" for weight in weights), file=sys.stderr)
        code, clocks = calibrate(folder, args.model, cal.read_params(args.params), vos, weights)
        after = abs(vos + shift(weights, code))
        drifted = {}
        for temp in args.temps:
            _, weights_at, vos_at = measure(folder, f"ota1_trim_{temp_name(temp)}", header_at(header, folder, temp),
                                            netlist, args.minutes)
            drifted[temp] = abs(vos_at + shift(weights_at, code))
    except (OffsetError, SimulationError, cal.LogicError, cal.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # CPU of the ngspice and Icarus runs of this sample, for the CI time records
    children = os.times()
    print(f"sample took {children.children_user + children.children_system:.1f} s CPU", file=sys.stderr)
    print(f"offset_before_mv = {offset_32 * 1e3:.4f}")
    print(f"offset_after_mv = {after * 1e3:.4f}")
    print(f"cal_clocks = {clocks}")
    print(f"trim_code = {code}")
    for temp, value in drifted.items():
        print(f"offset_at_{temp_name(temp)}c_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
