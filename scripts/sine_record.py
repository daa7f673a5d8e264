#!/usr/bin/env python3
"""Run or resume the 4096-clock transistor sine record at tt, then write its row and spectrum into doc/."""

import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from reuna.spectrum import bits_to_levels, power_spectrum  # noqa: E402

OUT = ROOT / "build" / "sine"
STATE = ROOT / "build" / "sine_state"
RUN = OUT / "spec" / "sdm_sine" / "tt"
PERIOD = 195.3125e-9
COUNT = 4096
CLOCKS = COUNT + 64
TONE = 6250.0
FIGURES = {
    "cpu": re.compile(r"Transient analysis time\s*=\s*([0-9.eE+-]+)"),
    "iterations": re.compile(r"Transient iterations\s*=\s*([0-9.eE+-]+)"),
    "accepted": re.compile(r"Accepted timepoints\s*=\s*([0-9.eE+-]+)"),
}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def machine():
    model = "unknown CPU"
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            model = line.split(":", 1)[1].strip()
            break
    return f"{model}, {os.cpu_count()} cores"


def sndr_of_run():
    with open(OUT / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "sine_sndr":
                return float(row["value"])
    raise RuntimeError("the run printed no sine_sndr")


def segment_totals():
    """CPU, time points and Newton iterations summed over the segments' ngspice logs."""
    totals = dict.fromkeys(FIGURES, 0.0)
    logs = sorted(STATE.glob("segment*/segment.log"))
    if len(logs) != COUNT // 256:
        raise RuntimeError(f"{len(logs)} segment logs under {STATE}, not {COUNT // 256}")
    for log in logs:
        text = log.read_text()
        for name, pattern in FIGURES.items():
            found = pattern.findall(text)
            if not found:
                raise RuntimeError(f"{log}: no {name}")
            totals[name] += float(found[-1])
    return totals


def plot_spectrum(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bits = np.loadtxt(RUN / "bits.txt")
    if len(bits) != COUNT:
        raise RuntimeError(f"{RUN / 'bits.txt'} holds {len(bits)} bits, not {COUNT}")
    spectrum = power_spectrum(bits_to_levels(bits))
    spectrum /= spectrum.max()
    frequency = np.arange(len(spectrum)) / (COUNT * PERIOD)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.7)
    axes.axvline(20e3, color="gray", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.set_title("transistor modulator (extracted ota1), -6 dBFS at 6.25 kHz, 4096 clocks, tt", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    result = subprocess.run(["signoff", "sim", "signoff/long/sine.toml", "sdm_sine", "--corner", "tt",
                             "--out", str(OUT.relative_to(ROOT)), "-j", "1"], cwd=ROOT)
    if result.returncode != 0:
        print(f"signoff sim exited {result.returncode}; the checkpoints under {STATE} are kept")
        return 1
    sndr = sndr_of_run()
    totals = segment_totals()
    plot_spectrum(ROOT / "doc" / "sine_spectrum.png")
    line = (f"| {datetime.date.today()} | {commit} | {sndr:.2f} dB | {totals['cpu'] / 3600:.2f} h "
            f"| {totals['cpu'] / CLOCKS:.2f} s | {totals['accepted'] / CLOCKS:.0f} "
            f"| {totals['iterations'] / CLOCKS:.0f} | {machine()} |\n")
    with open(ROOT / "doc" / "sine_record.md", "a") as handle:
        handle.write(line)
    print(line, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
