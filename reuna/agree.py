"""Ones of the whole transistor modulator against the model at one DC input and corner."""

import os
import sys
from pathlib import Path

from .bitstream import TraceError, load_trace, sample_bits
from .ngspice import SimulationError, run_with_retry, signoff_files

PERIOD = 195.3125e-9
TCLK = 1.5e-6          # first clock edge, after the supply ramp
WARM_UP = 8            # clocks for both common-mode loops at ss_cold
COUNTED = 256
FULL_SCALE = 0.5       # differential peak, V
TRIM_CODE = 32


def ideal_ones(vdiff, count=COUNTED):
    return count * (1 + vdiff / FULL_SCALE) / 2


def trim_sources(code=TRIM_CODE):
    """Sources that put the trim code on the TRIM pins, TRIM5 first."""
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    return "\n".join(f"Vt{5 - index} t{5 - index}_s 0 {'{vddd}' if level else 0}"
                     for index, level in enumerate(bits))


def dc_inputs(vdiff, code=TRIM_CODE):
    """Sources of a DC input with CAL low and the trim code on the pins."""
    return f"""* INPUT, CAL LOW, TRIM CODE {code}
Vinp inp_s 0 {0.6 + vdiff / 2:g}
Vinn inn_s 0 {0.6 - vdiff / 2:g}
Vcal cal_s 0 0
{trim_sources(code)}
"""


def modulator_deck(vdiff, root, max_step=None):
    header, netlist = signoff_files()
    stop = TCLK + (WARM_UP + COUNTED) * PERIOD
    step = f" 0 {max_step:g}" if max_step else ""
    # the decks' own surroundings, with the project's root written in
    # The input is written as sdm_dc writes it (0.725, not 0.725000). ngspice reads the two as
    # numbers one bit apart, which is enough to put the run on another trajectory.
    surroundings = (Path(root) / "benches" / "sdm_env.spice").read_text().replace("$ROOT", str(root))
    return f"""reuna-trim modulator at {vdiff:+.3f} V differential DC, {COUNTED} clocks
.include {header}
.include {netlist}
{surroundings}
{dc_inputs(vdiff)}
.save v(d)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit powers up through
* the supply ramp before anything is counted.
.tran 1n {stop:.9e}{step}
.control
run
wrdata d.txt v(d)
quit
.endc
.end
"""


def transistor_ones(vdiff, folder, root):
    """Ones in the counted clocks, and how many runs stopped on the way."""
    stops = run_with_retry(folder, "sdm_agree", lambda step: modulator_deck(vdiff, root, step), ["d.txt"], 100)
    time, value = load_trace(Path(folder) / "d.txt")
    # each bit is read three quarters into its clock, after the latch has settled
    start = TCLK + (WARM_UP + 0.75) * PERIOD
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        raise SimulationError("SIGNOFF_VDDD is not set")
    bits = sample_bits(time, value, start, PERIOD, COUNTED, vddd / 2)
    return int(bits.sum()), stops


def model_ones(vdiff, folder):
    from . import model

    params = model.block_params(folder / "blocks")
    path = folder / "model.params"
    model.write_params(params, path)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    bits = model.run_model(path, vdiff, WARM_UP + COUNTED, seed, cal=0, trim=TRIM_CODE,
                           folder=folder / "model")
    return int(bits[WARM_UP:].sum())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    try:
        vdiff = float(os.environ["SIGNOFF_VDIFF"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDIFF is not a number", file=sys.stderr)
        return 1
    try:
        modelled = model_ones(vdiff, folder)
        measured, stops = transistor_ones(vdiff, folder / "transistors", root)
    except (SimulationError, TraceError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ones_transistors = {measured}")
    print(f"ones_model = {modelled}")
    print(f"count_error = {measured - modelled}")
    print(f"ones_error = {measured - ideal_ones(vdiff):g}")
    print(f"stops = {stops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
