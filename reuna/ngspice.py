"""Run ngspice on a deck that a command bench writes itself."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

RETRY_STEP = 0.5e-9    # maximum step of the one run again after a stop, half the decks' 1 ns


class SimulationError(RuntimeError):
    """An ngspice run that did not finish or left out a figure."""


def write_spiceinit(folder):
    # The start-up file that signoff gives its own decks: the same OSDI models in the same order
    # and one thread a run. A modulator run's trajectory, and whether it stops, depends on both.
    given = os.environ.get("SPICE_USERINIT_DIR")
    source = Path(given) / ".spiceinit" if given else None
    if source is None or not source.is_file():
        raise SimulationError("SPICE_USERINIT_DIR holds no .spiceinit; run this from a signoff command bench")
    shutil.copyfile(source, Path(folder) / ".spiceinit")


def signoff_files():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} names no file; run this from a signoff command bench")
        paths.append(Path(value))
    return paths


def run_deck(folder, name, text, minutes):
    """Write NAME.sp into folder, run it in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no end after {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("timestep too small", "simulation(s) aborted", "Error:"):
        if marker in result.stdout or marker in result.stderr:
            raise SimulationError(f"{deck}: '{marker}' in {log}")
    return log.read_text()


def run_with_retry(folder, name, deck_for, outputs, minutes):
    """Run deck_for(None), and after a solver stop deck_for(RETRY_STEP) once; return the stops.

    ngspice can stop a modulator run with "timestep too small" where a rejected step restarts
    from an overflowed iterate. The shorter maximum step moves every time point, and a second
    stop fails the run.
    """
    try:
        run_deck(folder, name, deck_for(None), minutes)
        return 0
    except SimulationError as error:
        if "timestep too small" not in str(error):
            raise
        print(f"stop: {error}; running again with a {RETRY_STEP * 1e9:g} ns maximum step", file=sys.stderr)
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    run_deck(folder, f"{name}_retry", deck_for(RETRY_STEP), minutes)
    return 1
