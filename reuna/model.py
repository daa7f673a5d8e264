"""Real-number model of the modulator: block runs, parameter files, Icarus runs, model_sndr."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .ngspice import SimulationError, signoff_files, write_spiceinit
from .spectrum import bits_to_levels, sndr_db

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "sdm_model.sv", ROOT / "model" / "sdm_model_tb.sv"]

CLOCK_HZ = 5.12e6
BAND_HZ = 20e3
VREF = 0.5
FULL_SCALE = 0.5
WINDOW = 90e-9  # integration window left by non-overlap and the delayed phases
RECORD = 65536

# Capacitors come from sc1 and sc2 as drawn, at cap_cmim's nominal 1.5 fF/um2.
# The corner moves them all by one factor, which the ota1 run measures.
CMIM_F_PER_M2 = 1.5e-3
GATE1 = 18.2**2 * 1.5e-15  # virtual-ground parasitic of the block decks
GATE2 = 8.1**2 * 1.5e-15
CAPACITOR = re.compile(r"^(X\S+)\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.IGNORECASE)

# Which cells the command needs from $SIGNOFF_NETLIST
CELLS = ["bias", "trimdac", "ota1", "ota2", "bootsw"]

NAMES = [
    "vos", "trim_w0", "trim_w1", "trim_w2", "trim_w3", "trim_w4", "trim_w5", "vos_comp",
    "vref", "a1", "a2", "sr1", "sr2", "tau1", "tau2", "swing1", "swing2", "t_window",
    "cs1", "cf1", "cp1", "cs2", "cd2", "cf2", "cp2", "ron1", "ron2", "temp_k", "en1", "flicker1",
]

# BLOCK DECKS
# Each entry: run name, bench deck, figures that must be printed.
BLOCKS = [
    ("ota1", "benches/model_ota1.sp",
     ["gain_db", "slew_v_per_us", "tau_ns", "swing_v", "cap_scale",
      "w0_mv", "w1_mv", "w2_mv", "w3_mv", "w4_mv", "w5_mv"]),
    ("ota2", "benches/model_ota2.sp", ["gain_db", "slew_v_per_us", "tau_ns", "swing_v"]),
    ("noise", "benches/ota1_noise.sp", ["thermal_nv", "flicker_uv"]),
    ("bootsw", "benches/bootsw_tb.sp", ["ron_max_ohm"]),
    ("tg", "benches/tg_tb.sp", ["sc2_kohm"]),
]

MEASURE_FAILED = re.compile(r"^\s*\.?meas\b.*\bfailed!")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class ModelError(RuntimeError):
    pass


# NGSPICE RUNS
def parse_figures(text):
    """Figures printed as 'name = number'; a later line with the same name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def log_errors(log):
    """Error lines of an ngspice log.

    A failed measure keeps its old value, so its message voids the run. The
    operating point's stepping warnings are expected, because every deck starts
    from its supply ramp.
    """
    return [line for line in log.splitlines()
            if line.lstrip().startswith("Error") or MEASURE_FAILED.match(line)]


def check_figures(name, figures, wanted):
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise ModelError(f"block run {name} printed no {', '.join(missing)}")
    bad = [key for key in wanted if not math.isfinite(figures[key])]
    if bad:
        raise ModelError(f"block run {name} printed a value that is not finite: {', '.join(bad)}")
    return {key: figures[key] for key in wanted}


def run_deck(folder, name, deck, wanted):
    """Run one bench deck with the corner's header and cells, and return its figures."""
    header, netlist = signoff_files()
    lines = (ROOT / deck).read_text().splitlines()
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")

    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"block run {name} failed with exit code {result.returncode}")
    errors = log_errors(log)
    if errors:
        raise ModelError(f"block run {name}: {errors[0].strip()}")
    return check_figures(name, parse_figures(result.stdout), wanted)


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return folder


def block_figures(folder):
    """Every block run at the current corner, two at a time."""
    folder = prepare_folder(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, folder, name, deck, wanted)
                   for name, deck, wanted in BLOCKS}
        return {name: future.result() for name, future in futures.items()}


def circuit_capacitors(path):
    """Nominal capacitance (F) of each cap_cmim instance of a SPICE file, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        fields = dict(field.split("=", 1) for field in match.group(2).split() if "=" in field)
        try:
            width, length = float(fields["w"]), float(fields["l"])
            count = float(fields.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise ModelError(f"{path}: cannot read the size of {match.group(1)}") from error
        values[match.group(1).upper()] = width * length * count * CMIM_F_PER_M2
    return values


def integrator_capacitors(folder=ROOT / "spice"):
    """Cs1, Cf1, Cs2, Cd2 and Cf2 of the positive side, from sc1 and sc2.

    Cd2 may be absent, which leaves the inner feedback path open.
    """
    first = circuit_capacitors(Path(folder) / "sc1.spice")
    second = circuit_capacitors(Path(folder) / "sc2.spice")
    for name, table, where in (("XCSP", first, "sc1"), ("XCFP", first, "sc1"),
                               ("XCSP", second, "sc2"), ("XCFP", second, "sc2")):
        if name not in table:
            raise ModelError(f"{where} has no {name}")
    return {"cs1": first["XCSP"], "cf1": first["XCFP"], "cs2": second["XCSP"],
            "cd2": second.get("XCDP", 0.0), "cf2": second["XCFP"]}


def params_from_figures(figures, temp_c, capacitors=None):
    """Model parameters in SI units from the block runs' figures."""
    ota1, ota2, noise = figures["ota1"], figures["ota2"], figures["noise"]
    weights = [ota1[f"w{k}_mv"] * 1e-3 for k in range(6)]
    if not (all(w > 0 for w in weights) or all(w < 0 for w in weights)):
        raise ModelError(f"trim bit weights change sign: {weights}")
    scale = ota1["cap_scale"]
    if not 0.8 < scale < 1.2:
        raise ModelError(f"capacitor scale {scale} is outside 0.8 to 1.2")
    capacitors = integrator_capacitors() if capacitors is None else capacitors

    params = {
        # nominal runs carry no mismatch, so the first OTA's own offset is zero
        "vos": 0.0,
        "vref": VREF,
        "a1": 10 ** (ota1["gain_db"] / 20),
        "a2": 10 ** (ota2["gain_db"] / 20),
        "sr1": ota1["slew_v_per_us"] * 1e6,
        "sr2": ota2["slew_v_per_us"] * 1e6,
        "tau1": ota1["tau_ns"] * 1e-9,
        "tau2": ota2["tau_ns"] * 1e-9,
        "swing1": ota1["swing_v"],
        "swing2": ota2["swing_v"],
        "t_window": WINDOW,
        "cs1": capacitors["cs1"] * scale,
        "cf1": capacitors["cf1"] * scale,
        "cp1": GATE1 * scale,
        "cs2": capacitors["cs2"] * scale,
        "cd2": capacitors["cd2"] * scale,
        "cf2": capacitors["cf2"] * scale,
        "cp2": GATE2 * scale,
        "ron1": figures["bootsw"]["ron_max_ohm"],
        "ron2": figures["tg"]["sc2_kohm"] * 1e3,
        "temp_k": temp_c + 273.15,
        "en1": noise["thermal_nv"] * 1e-9,
        "flicker1": noise["flicker_uv"] * 1e-6,
        # The comparator is not simulated here. Its offset enters after both
        # integrators, where the loop shapes it like quantization noise, and a
        # nominal run has no mismatch to give it.
        "vos_comp": 0.0,
    }
    # The CAL rows fix the direction: a higher code gives more ones.
    for k, weight in enumerate(weights):
        params[f"trim_w{k}"] = abs(weight)
    for key, value in params.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is not finite")
    for key in ("a1", "a2", "sr1", "sr2", "tau1", "tau2", "swing1", "swing2"):
        if params[key] <= 0:
            raise ModelError(f"parameter {key} = {params[key]} must be positive")
    return params


def block_params(folder):
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ModelError("SIGNOFF_TEMP is not set")
    return params_from_figures(block_figures(folder), float(temp))


# PARAMETER FILES
def write_params(params, path):
    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters missing: {missing}, unknown: {unknown}")
    lines = [f"{name} {float(params[name]):.9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path} line {number} is not 'name value'")
        params[fields[0]] = float(fields[1])
    return params


# MODEL RUNS
def run_model_detail(params_path, vin, clocks, seed, cal=0, trim=32, folder="."):
    """Bits of the model and its integrator peaks and clip counts."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp must be on PATH")
    if not Path(params_path).is_file():
        raise ModelError(f"parameter file {params_path} does not exist")
    if not 0 <= int(trim) <= 63:
        raise ModelError(f"trim code {trim} is outside 0 to 63")
    clocks = int(clocks)
    if callable(vin):
        samples = [float(vin(n)) for n in range(clocks)]
    else:
        samples = [float(vin)] * clocks

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="model_", dir=folder))
    (work / "vin.txt").write_text("".join(f"{value:.12e}\n" for value in samples))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(p) for p in MODEL_SOURCES],
                              cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", "model.vvp", f"+params={Path(params_path).resolve()}",
                             f"+seed={int(seed)}", "+input=vin.txt", "+output=bits.txt",
                             f"+clocks={clocks}", f"+cal={int(bool(cal))}", f"+trim={int(trim)}"],
                            cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"model run failed: {message[0] if message else result.returncode}")

    lines = (work / "bits.txt").read_text().splitlines()
    if not lines or len(lines[0]) != clocks or set(lines[0]) - {"0", "1"}:
        raise ModelError(f"model wrote {len(lines[0]) if lines else 0} bits, not {clocks}")
    bits = np.frombuffer(lines[0].encode(), dtype=np.uint8) - ord("0")
    stats = parse_figures("\n".join(lines[1:]))
    for key in ("y1_peak", "y2_peak", "y1_clips", "y2_clips", "clocks"):
        if key not in stats:
            raise ModelError(f"model printed no {key}")
    if int(stats["clocks"]) != clocks:
        raise ModelError(f"model ran {stats['clocks']} clocks, not {clocks}")
    shutil.rmtree(work)
    return bits.astype(int), stats


def run_model(params_path, vin, clocks, seed, cal=0, trim=32, folder="."):
    return run_model_detail(params_path, vin, clocks, seed, cal, trim, folder)[0]


# MODEL_SNDR
TONE_BINS = [23, 77, 167]
SWEEP_DBFS = [-80, -60, -40, -20, -10, -6, -3, -1]
STABLE_DBFS = [-1.0, -0.75, -0.5, -0.25, 0.0]
COLLAPSE_DB = 20.0  # a stable level keeps its SNDR within this of the sweep's peak
SPECTRUM_BITS = "bits_m6dbfs_bin77.npy"  # kept for the datasheet's spectrum


def sine(level_dbfs, tone_bin, count=RECORD):
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    return lambda n: amplitude * math.sin(2 * math.pi * tone_bin * n / count)


def record_sndr(params_path, level_dbfs, tone_bin, seed, folder, keep=None):
    bits, stats = run_model_detail(params_path, sine(level_dbfs, tone_bin), RECORD, seed, folder=folder)
    if keep is not None:
        np.save(keep, bits.astype(np.uint8))
    tone_hz = tone_bin * CLOCK_HZ / RECORD
    return sndr_db(bits_to_levels(bits), CLOCK_HZ, tone_hz, BAND_HZ, window="blackmanharris"), stats


def level_name(level):
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "p") + text


def sndr_command(folder):
    folder = Path(folder)
    start = time.monotonic()
    params = block_params(folder / "blocks")
    block_seconds = time.monotonic() - start
    params_path = folder / "model_params.txt"
    write_params(params, params_path)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    print(f"block_seconds = {block_seconds:.1f}")
    print(f"ota1_gain_db = {20 * math.log10(params['a1']):.2f}")
    print(f"ota2_gain_db = {20 * math.log10(params['a2']):.2f}")
    print(f"ota1_tau_ns = {params['tau1'] * 1e9:.3f}")
    print(f"ota2_tau_ns = {params['tau2'] * 1e9:.3f}")
    print(f"ota1_slew_v_per_us = {params['sr1'] * 1e-6:.2f}")
    print(f"ota2_slew_v_per_us = {params['sr2'] * 1e-6:.2f}")
    print(f"ota1_swing_v = {params['swing1']:.4f}")
    print(f"ota2_swing_v = {params['swing2']:.4f}")
    print(f"trim_step_mv = {params['trim_w0'] * 1e3:.4f}")
    print(f"trim_range_mv = {sum(params[f'trim_w{k}'] for k in range(6)) * 500:.3f}")
    print(f"noise_thermal_nv_estimate = {params['en1'] * 1e9:.3f}")
    print(f"noise_flicker_uv_estimate = {params['flicker1'] * 1e6:.3f}")

    # Three tones and the level sweep, each record with its own seed.
    jobs = [(-6.0, tone) for tone in TONE_BINS] + [(level, 77) for level in SWEEP_DBFS if level != -6]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(record_sndr, params_path, level, tone, seed + index, folder,
                               folder / SPECTRUM_BITS if (level, tone) == (-6.0, 77) else None)
                   for index, (level, tone) in enumerate(jobs)]
        results = {job: future.result()[0] for job, future in zip(jobs, futures)}

    tones = {tone: results[(-6.0, tone)] for tone in TONE_BINS}
    for tone, value in tones.items():
        print(f"sndr_{round(tone * CLOCK_HZ / RECORD)}hz_db = {value:.2f}")
    sweep = {level: results[(level, 77)] if level != -6 else tones[77] for level in SWEEP_DBFS}
    for level, value in sweep.items():
        print(f"sweep_{level_name(level)}_db = {value:.2f}")
    peak = max(sweep.values())
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"sndr_db = {min(tones.values()):.2f}")

    # LARGEST STABLE INPUT
    # Stable means that y2 never reaches the second OTA's output limit and the
    # SNDR has not fallen more than COLLAPSE_DB below the sweep's peak.
    def stable(level, index):
        value, stats = record_sndr(params_path, level, 77, seed + 100 + index, folder)
        return value, stats, stats["y2_clips"] == 0 and value > peak - COLLAPSE_DB

    largest = None
    for index, level in enumerate(STABLE_DBFS):
        value, stats, ok = stable(level, index)
        print(f"stable_{level_name(level)}_sndr_db = {value:.2f}")
        print(f"stable_{level_name(level)}_y2_peak_v = {stats['y2_peak']:.4f}")
        if not ok:
            break
        largest = level
    if largest is None:
        for index, level in enumerate(range(-2, -21, -1)):
            value, stats, ok = stable(level, 10 + index)
            if ok:
                largest = level
                break

    # A loop that is stable nowhere gives no figure here, and its sndr_db row fails.
    print(f"stable_found = {int(largest is not None)}")
    if largest is not None:
        print(f"max_stable_dbfs = {largest:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuna.model")
    parser.add_argument("command", choices=["sndr", "params"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if args.command == "sndr":
            sndr_command(folder)
        else:
            params = block_params(Path(folder) / "blocks")
            write_params(params, Path(folder) / "model_params.txt")
            for name in NAMES:
                print(f"{name} = {params[name]:.6e}")
    except (ModelError, SimulationError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
