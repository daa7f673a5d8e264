#!/usr/bin/env python3
"""Draw the datasheet's plots into doc/ from the run folders of signoff sim."""

import argparse
import csv
import datetime
import io
import re
import sys
from pathlib import Path

import numpy as np
from scipy.signal import windows

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from reuna.model import BAND_HZ, CLOCK_HZ, RECORD, SPECTRUM_BITS, parse_figures  # noqa: E402
from reuna.spectrum import bits_to_levels, power_spectrum, sndr_db  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from datasheet_table import specs  # noqa: E402

DATASHEET = ROOT / "build" / "datasheet"
SPECTRUM_BIN = 77
TCLK = 195.3125e-9
STEP_TIME = 1e-6 + 24 * TCLK + TCLK / 2 + 2e-9  # the step edge of the ota1_settle deck
TRIM_CODES = 64

ECHOED_TONE = re.compile(r"^network (\d): (\S+) MHz \|T\| = (\S+) phase = (\S+)")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class PlotError(RuntimeError):
    pass


# RUN FOLDERS
def need(path):
    if not path.exists():
        raise PlotError(f"{path} does not exist")
    return path


def run_folder(folder, bench, corner):
    return need(need(folder) / "spec" / bench / corner)


def sample_folders(folder, bench, corner):
    found = {}
    for path in need(need(folder) / "spec" / bench).iterdir():
        match = SAMPLE.match(path.name)
        if match and match.group(1) == corner:
            found[int(match.group(2))] = path
    if not found:
        raise PlotError(f"{folder} holds no {corner} samples of {bench}")
    return [found[number] for number in sorted(found)]


def figures_of(log, wanted=()):
    figures = parse_figures(need(log).read_text())
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PlotError(f"{log} prints no {', '.join(missing)}")
    return figures


def run_date(log):
    return datetime.date.fromtimestamp(need(log).stat().st_mtime).isoformat()


def ota1_source(folder):
    """Which ota1 netlist a run used, from the cells file that signoff wrote for it."""
    text = need(folder / "cells.spice").read_text()
    if re.search(r"(?m)^\* ota1, extracted", text):
        return "extracted"
    if re.search(r"(?m)^\* ota1, schematic", text) or re.search(r"(?m)^\.include .*/ota1\.spice", text):
        return "schematic"
    raise PlotError(f"{folder / 'cells.spice'} does not say where ota1 came from")


def limit(config, row, key):
    for spec in specs(ROOT / config):
        if spec["name"] == row and key in spec:
            return float(spec[key])
    raise PlotError(f"no {key} for row {row}")


def level_of(name):
    """Inverse of the level names of the model's figures (m0p75 is -0.75 dBFS)."""
    value = float(name[1:].replace("p", "."))
    return -value if name[0] == "m" else value


# PLOTTING
def new_figure(columns=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt.subplots(1, columns, figsize=(6, 3.2), dpi=100)


def save(figure, path, caption):
    from PIL import Image

    figure.text(0.01, 0.01, caption, fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    image = io.BytesIO()
    figure.savefig(image, format="png")

    # A 64-colour palette cuts each PNG to about a quarter of its size.
    Image.open(image).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({path.stat().st_size // 1024} kB)")


def caption(command, corner, date, source):
    return f"{command}, {corner}, run {date}, {source}"


# MODEL SNDR
def model_sndr(folder, corner, out):
    run = run_folder(folder, "model_sndr", corner)
    log = run / "command.log"
    figures = figures_of(log, ["peak_sndr_db", "sndr_db", "stable_found"])
    sweep = sorted((level_of(name[6:-3]), value) for name, value in figures.items()
                   if name.startswith("sweep_") and name.endswith("_db"))
    stable = sorted((level_of(name[7:-8]), value) for name, value in figures.items()
                    if name.startswith("stable_") and name.endswith("_sndr_db"))
    if len(sweep) < 2:
        raise PlotError(f"{log} holds no level sweep")
    source = f"model, parameters from {ota1_source(run)} ota1"
    date = run_date(log)
    floor = limit("signoff/reuna_trim.toml", "sndr", "min")

    figure, axes = new_figure()
    axes.plot(*zip(*sweep), "o-", markersize=3.5, linewidth=1, label="level sweep, 6.0 kHz")
    if stable:
        axes.plot(*zip(*stable), "s", markersize=3.5, fillstyle="none", label="overload search")
    axes.axhline(floor, color="firebrick", linestyle="--", linewidth=0.8,
                 label=f"limit {floor:g} dB at -6 dBFS")
    if figures["stable_found"] and "max_stable_dbfs" in figures:
        axes.axvline(figures["max_stable_dbfs"], color="gray", linestyle=":", linewidth=0.8,
                     label=f"largest stable input {figures['max_stable_dbfs']:g} dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(f"Modulator model, SNDR against input level, {corner}, peak {figures['peak_sndr_db']:.1f} dB")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    save(figure, out / "model_sndr_level.png",
         caption("signoff sim signoff/reuna_trim.toml model_sndr", corner, date, source))

    # SPECTRUM AT -6 DBFS
    bits = np.load(need(run / SPECTRUM_BITS))
    if bits.shape != (RECORD,):
        raise PlotError(f"{run / SPECTRUM_BITS} holds {bits.size} bits, not {RECORD}")
    levels = bits_to_levels(bits)
    tone_hz = SPECTRUM_BIN * CLOCK_HZ / RECORD
    name = f"sndr_{round(tone_hz)}hz_db"
    printed = figures_of(log, [name])[name]
    measured = sndr_db(levels, CLOCK_HZ, tone_hz, BAND_HZ, window="blackmanharris")
    if abs(measured - printed) > 0.01:
        raise PlotError(f"the kept record gives {measured:.2f} dB, the run printed {printed:.2f} dB")

    spectrum = power_spectrum(levels, "blackmanharris")
    taper = windows.get_window("blackmanharris", RECORD, fftbins=True)
    spectrum_dbfs = 10 * np.log10(spectrum / (taper.sum() / 2) ** 2 + 1e-30)
    frequency = np.arange(len(spectrum)) * CLOCK_HZ / RECORD

    figure, axes = new_figure()
    axes.semilogx(frequency[1:], spectrum_dbfs[1:], linewidth=0.4)
    axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.7)
    axes.set_xlim(frequency[1], CLOCK_HZ / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Blackman-Harris)")
    axes.set_title(f"Modulator model, -6 dBFS at {tone_hz / 1e3:.2f} kHz, {corner}, "
                   f"SNDR {printed:.1f} dB in 20 kHz, {RECORD} clocks")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "model_spectrum.png",
         caption("signoff sim signoff/reuna_trim.toml model_sndr", corner, date, source))


# OFFSET CALIBRATION
def offset_cal(folder, corner, out):
    rows = []
    for sample in sample_folders(folder, "model_offset", corner):
        figures = figures_of(sample / "command.log", ["offset_before_mv", "offset_after_mv", "trim_code"])
        rows.append((int(SAMPLE.match(sample.name).group(2)), figures["offset_before_mv"],
                     figures["offset_after_mv"], ota1_source(sample)))
    counted = set()
    with open(need(folder / "spec" / "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "offset_after_cal":
                counted.add(row["where"])
    if counted != {f"{corner} sample {number}" for number, *_ in rows}:
        raise PlotError(f"{folder} holds other samples than its values.csv lists")
    sources = {source for *_, source in rows}
    if len(sources) != 1:
        raise PlotError(f"{folder} mixes ota1 netlists: {sorted(sources)}")
    numbers, before, after, _ = zip(*rows)
    ceiling = limit("signoff/reuna_trim.toml", "offset_after_cal", "max")

    figure, axes = new_figure()
    axes.plot(numbers, before, "o", markersize=3.5, fillstyle="none", label="before, trim code 32")
    axes.plot(numbers, after, "x", markersize=4, label="after calibration, magnitude")
    axes.axhline(ceiling, color="firebrick", linestyle="--", linewidth=0.8, label=f"limit {ceiling:g} mV")
    axes.axhline(0, color="black", linewidth=0.4)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title(f"First integrator offset, {len(rows)} mismatch samples, {corner}, "
                   f"worst {max(abs(value) for value in before):.2f} mV before, {max(after):.2f} mV after")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    log = sample_folders(folder, "model_offset", corner)[0] / "command.log"
    save(figure, out / "offset_cal.png",
         caption(f"signoff sim signoff/reuna_trim.toml model_offset --samples {len(rows)}", corner,
                 run_date(log), f"model, mismatched {sources.pop()} ota1"))


# TRIM DAC
def trim_transfer(folder, corner, out):
    run = run_folder(folder, "trim_sweep", corner)
    figures = figures_of(run / "run.log", ["range_mv", "step_min_mv", "step_max_mv", "mid_mv"])
    offsets = np.array(need(run / "trim_vos.txt").read_text().split(), dtype=float) * 1e3
    if offsets.shape != (TRIM_CODES,):
        raise PlotError(f"{run / 'trim_vos.txt'} holds {offsets.size} offsets, not {TRIM_CODES}")
    steps = np.diff(offsets)
    if abs(steps.min() - figures["step_min_mv"]) > 1e-3 or abs(steps.max() - figures["step_max_mv"]) > 1e-3:
        raise PlotError(f"{run / 'trim_vos.txt'} does not match the steps printed in its run.log")
    shift = offsets - figures["mid_mv"]
    low = limit("signoff/reuna_trim.toml", "trim_step_low", "min")
    high = limit("signoff/reuna_trim.toml", "trim_step_high", "max")
    codes = np.arange(TRIM_CODES)

    figure, (left, right) = new_figure(columns=2)
    left.plot(codes, shift, ".-", markersize=3, linewidth=0.7)
    left.set_xlabel("trim code")
    left.set_ylabel("offset shift from mid-scale (mV)")
    left.set_title(f"Transfer, range {figures['range_mv']:.2f} mV each side")
    left.grid(True, linewidth=0.3)
    right.plot(codes[1:], steps, ".", markersize=3)
    right.axhline(low, color="firebrick", linestyle="--", linewidth=0.8, label=f"limits {low:g} and {high:g} mV")
    right.axhline(high, color="firebrick", linestyle="--", linewidth=0.8)
    right.legend(loc="upper right")
    right.set_ylim(low - 0.1, high + 0.1)
    right.set_xlabel("trim code")
    right.set_ylabel("step to the code (mV)")
    right.set_title(f"Step, {steps.min():.3f} to {steps.max():.3f} mV")
    right.grid(True, linewidth=0.3)
    source = f"trim DAC schematic, {ota1_source(run)} ota1"
    figure.suptitle(f"Trim DAC, input-referred at ota1, {corner}", fontsize=8)
    save(figure, out / "trim_transfer.png",
         caption("signoff sim signoff/reuna_trim.toml trim_sweep", corner, run_date(run / "run.log"), source))


# OTA1 LOOP GAIN
def unity_crossing(frequency, magnitude):
    for index in range(len(magnitude) - 1, 0, -1):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            a, b = np.log(magnitude[index - 1]), np.log(magnitude[index])
            x = a / (a - b)
            return np.exp(np.log(frequency[index - 1]) + x * np.log(frequency[index] / frequency[index - 1]))
    raise PlotError("the loop gain does not cross unity between the tones")


def ota1_loop_gain(folder, corner, out):
    run = run_folder(folder, "ota1_ac", corner)
    log = run / "run.log"
    figures = figures_of(log, ["pm_phase2_deg", "pm_phase1_deg", "pm_deg"])
    tones = {1: [], 2: []}
    for line in log.read_text().splitlines():
        match = ECHOED_TONE.match(line.strip())
        if match:
            tones[int(match.group(1))].append([float(match.group(k)) for k in (2, 3, 4)])
    if not all(len(rows) == 10 for rows in tones.values()):
        raise PlotError(f"{log} does not echo ten tones for both networks")
    margin = limit("signoff/reuna_trim.toml", "ota1_pm", "min")
    source = ota1_source(run)

    figure, (left, right) = new_figure(columns=2)
    for network, name, key in ((1, "phase 2 network", "pm_phase2_deg"), (2, "phase 1 network", "pm_phase1_deg")):
        frequency, magnitude, phase = np.array(tones[network]).T
        unity = unity_crossing(frequency, magnitude)
        left.semilogx(frequency, 20 * np.log10(magnitude), "o-", markersize=3, linewidth=0.8,
                      label=f"{name}, unity {unity:.0f} MHz")
        right.semilogx(frequency, phase, "o-", markersize=3, linewidth=0.8,
                       label=f"{name}, PM {figures[key]:.1f} deg")
    left.axhline(0, color="black", linewidth=0.5)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("|T| (dB)")
    left.set_title("Loop gain magnitude")
    left.legend(loc="lower left")
    left.grid(True, which="both", linewidth=0.3)
    right.axhline(margin - 180, color="firebrick", linestyle="--", linewidth=0.8,
                  label=f"limit, PM {margin:g} deg")
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("phase of T (deg)")
    right.set_title("Loop gain phase")
    right.legend(loc="lower left")
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"ota1 loop gain in the first integrator, {source}, {corner}", fontsize=8)
    save(figure, out / "ota1_loop_gain.png",
         caption("signoff sim signoff/reuna_trim.toml ota1_ac, transient injection", corner, run_date(log),
                 f"{source} ota1"))


# OTA1 STEP
def ota1_step(folder, corner, out):
    run = run_folder(folder, "ota1_settle", corner)
    log = run / "run.log"
    names = ["settle_code0_ns", "settle_code32_ns", "settle_code63_ns"]
    figures = figures_of(log, names + ["settle_ns"])
    columns = np.loadtxt(need(run / "ota1_step.txt"), ndmin=2)
    if columns.shape[1] != 6 or len(columns) < 100:
        raise PlotError(f"{run / 'ota1_step.txt'} is not three time and voltage pairs")
    ceiling = limit("signoff/ota1.limits.toml", "ota1_settle", "max")
    source = ota1_source(run)

    figure, (left, right) = new_figure(columns=2)
    for index, (code, name) in enumerate(zip((0, 32, 63), names)):
        time = (columns[:, 2 * index] - STEP_TIME) * 1e9
        value = columns[:, 2 * index + 1]
        window = (time >= 88) & (time <= 92)
        if not window.any():
            raise PlotError(f"{run / 'ota1_step.txt'} ends before 92 ns after the step")
        final = value[window].mean()
        step = final - value[0]
        label = f"code {code}, {figures[name]:.1f} ns"
        left.plot(time, value, linewidth=0.8, label=label)
        after = time >= 0
        right.semilogy(time[after], np.abs(value[after] - final) / abs(step) + 1e-7, linewidth=0.7, label=label)
    left.set_xlabel("time from the step (ns)")
    left.set_ylabel("differential output (V)")
    left.set_title("0.4 V output step")
    left.legend(loc="lower right")
    left.grid(True, linewidth=0.3)
    right.axhline(1e-3, color="gray", linestyle="--", linewidth=0.8, label="0.1 % band")
    right.axvline(ceiling, color="firebrick", linestyle="--", linewidth=0.8, label=f"limit {ceiling:g} ns")
    right.set_ylim(1e-5, 2)
    right.set_xlabel("time from the step (ns)")
    right.set_ylabel("error, fraction of the step")
    right.set_title(f"Settling, worst {figures['settle_ns']:.1f} ns")
    right.legend(loc="upper right")
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"ota1 step in the first integrator, {source}, {corner}", fontsize=8)
    save(figure, out / "ota1_step.png",
         caption("signoff sim signoff/ota1.toml ota1_settle", corner, run_date(log), f"{source} ota1"))


PLOTS = [
    ("model_sndr", "model_sndr_tt", model_sndr),
    ("model_offset", "model_offset_tt", offset_cal),
    ("trim_sweep", "trim_sweep_tt", trim_transfer),
    ("ota1_ac", "ota1_ac_tt", ota1_loop_gain),
    ("ota1_settle", "ota1_settle_tt", ota1_step),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for bench, default, _ in PLOTS:
        parser.add_argument("--" + bench.replace("_", "-"), type=Path, default=DATASHEET / default,
                            metavar="FOLDER", help=f"--out folder of a {bench} run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        for bench, _, draw in PLOTS:
            draw(getattr(args, bench), args.corner, need(args.out))
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
