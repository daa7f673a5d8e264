#!/usr/bin/env python3
"""Run the 4096-clock transistor sine record at tt and write its record and spectrum into doc/."""

import csv
import datetime
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from reuna.bitstream import load_trace, sample_bits  # noqa: E402
from reuna.spectrum import bits_to_levels, power_spectrum  # noqa: E402

OUT = ROOT / "build" / "sine"
RUN = OUT / "spec" / "sdm_sine" / "tt"
PERIOD = 195.3125e-9
FIRST_READ = 1.414648e-05
COUNT = 4096
TONE = 6250.0


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def sndr_of_run():
    with open(OUT / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "sine_sndr":
                return float(row["value"])
    return None


def plot_spectrum(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_axis, value = load_trace(RUN / "d.txt")
    bits = sample_bits(time_axis, value, FIRST_READ, PERIOD, COUNT, 0.5)
    spectrum = power_spectrum(bits_to_levels(bits))
    spectrum /= spectrum.max()
    frequency = np.arange(len(spectrum)) / (COUNT * PERIOD)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.7)
    axes.axvline(20e3, color="gray", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.set_title("transistor modulator, -6 dBFS at 6.25 kHz, 4096 clocks, tt")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    started = time.time()
    result = subprocess.run(["signoff", "sim", "signoff/long/sine.toml", "sdm_sine", "--corner", "tt",
                             "--out", str(OUT.relative_to(ROOT)), "-j", "1"], cwd=ROOT)
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    sndr = sndr_of_run() if result.returncode == 0 else None
    if sndr is not None:
        plot_spectrum(ROOT / "doc" / "sine_spectrum.png")
    outcome = f"{sndr:.2f} dB" if sndr is not None else f"no figure (signoff sim exited {result.returncode})"
    line = (f"| {datetime.date.today()} | {commit} | {outcome} | {cpu / 3600:.2f} h "
            f"| {cpu / (COUNT + 64):.2f} s | {wall / 3600:.2f} h |\n")
    record = ROOT / "doc" / "sine_record.md"
    if not record.exists():
        record.write_text(
            "# Transistor sine record\n\n"
            "Rows are appended by scripts/sine_record.py (`make sine`): the modulator as the sign-off configuration builds it "
            "at tt with -6 dBFS at 6.25 kHz, 64 clocks of warm-up and 4096 recorded, SNDR in 20 kHz with a "
            "Hann window. Devices are noiseless in transient, so the figure holds quantization and distortion "
            "alone.\n\n"
            "| date | commit | SNDR | CPU | CPU a clock | wall |\n|---|---|---|---|---|---|\n")
    with open(record, "a") as handle:
        handle.write(line)
    print(line, end="")
    return 0 if sndr is not None else 1


if __name__ == "__main__":
    sys.exit(main())
