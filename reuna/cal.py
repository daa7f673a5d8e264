import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .model import ModelError, read_params, write_params

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "cal_ctrl.sv"
MODEL = ROOT / "model" / "sdm_model.sv"
WEIGHT_NAMES = [f"trim_w{k}" for k in range(6)]
NOMINAL_STEP = 0.75e-3

# CASES OF THE BENCH
# Mode and offset (V) of each run. Nominal weights give a trim range of +-23.6 mV.
CASES = [
    ("plain", -9.4e-3),
    ("plain", -2.05e-3),
    ("plain", 0.0),
    ("plain", 0.3e-3),
    ("plain", 4.6e-3),
    ("plain", 15.2e-3),
    ("range", 23.3e-3),
    ("range", -23.3e-3),
    ("range", 26.0e-3),
    ("range", -26.0e-3),
    ("restart", 6.8e-3),
    ("hold", -12.7e-3),
]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?\d+)\s*$")


class LogicError(RuntimeError):
    """An Icarus run that failed or left out a figure."""


def nominal_weights():
    return {name: NOMINAL_STEP * 2**k for k, name in enumerate(WEIGHT_NAMES)}


def compile_logic(top, sources, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(output).is_file():
        raise LogicError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def run_logic(image, arguments, log, names, minutes=2):
    """Run a compiled bench and return the integer figures it must print."""
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{image}: no end after {minutes} minutes") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{image}: vvp exited with {result.returncode}, see {log}")
    # vvp reports some run-time faults on stderr and still exits with 0
    if re.search(r"error|fatal", result.stderr, re.IGNORECASE):
        raise LogicError(f"{image}: run-time error, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise LogicError(f"{log}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"{log}: no {', '.join(missing)}")
    return figures


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cal"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def seed():
    return int(os.environ.get("SIGNOFF_SEED", "1") or 1)


# SELF-CHECKING BENCH
def bench(args):
    folder = run_folder()
    image = folder / "cal_tb.vvp"
    compile_logic("cal_tb", [ROOT / "benches" / "cal_tb.sv", args.model, LOGIC], image)
    base = read_params(args.params)
    base.update(nominal_weights())
    total = 0
    for index, (mode, offset) in enumerate(CASES):
        params = dict(base, vos=offset)
        path = folder / f"case{index}.params"
        write_params(params, path)
        figures = run_logic(image, [f"+params={path}", f"+seed={seed() + index}", f"+mode={mode}"],
                            folder / f"case{index}.log", ["failures"])
        if figures["failures"]:
            print((folder / f"case{index}.log").read_text(), end="")
        total += figures["failures"]
    print(f"failures = {total}")


# RESET TEST
def reset(args):
    folder = run_folder()
    image = folder / "cal_reset.vvp"
    compile_logic("cal_reset", [ROOT / "benches" / "cal_reset.sv", LOGIC], image)
    figures = run_logic(image, [], folder / "cal_reset.log", ["unknown_outputs"])
    print(f"unknown_outputs = {figures['unknown_outputs']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuna.cal")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="calibration cases on the model")
    run.add_argument("--model", type=Path, default=MODEL)
    run.add_argument("--params", type=Path, required=True, help="model parameters, ideal")
    run.set_defaults(action=bench)
    run = commands.add_parser("reset", help="unknown outputs after reset")
    run.set_defaults(action=reset)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (LogicError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
