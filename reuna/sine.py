"""The transistor modulator's sine record, run in segments that restart from saved node voltages."""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

from .agree import trim_sources
from .bitstream import TraceError, load_trace, sample_bits
from .ngspice import SimulationError, run_deck, signoff_files
from .spectrum import bits_to_levels, sndr_db

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 195.3125e-9
TCLK = 1.5e-6          # first clock edge, after the supply ramp
QUIET = 2e-9           # a segment ends this long before a rising clock edge
BAND_HZ = 20e3
TRIM_CODE = 32
SOURCE_NODES = re.compile(r"^(\S+_s|vdda|vddd)$")
IC_MINIMUM = 50        # fewer saved nodes than this is a cut file
IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class Record:
    def __init__(self, warm_up, clocks, segment, tone, amplitude):
        if clocks % segment:
            raise ValueError("the record must be a whole number of segments")
        self.warm_up = warm_up
        self.clocks = clocks
        self.segment = segment
        self.tone = tone
        self.amplitude = amplitude

    @property
    def segments(self):
        return self.clocks // self.segment

    def start(self, index):
        """Global time at which segment index begins."""
        if index == 0:
            return 0.0
        return TCLK + (self.warm_up + index * self.segment) * PERIOD - QUIET

    def end(self, index):
        return TCLK + (self.warm_up + (index + 1) * self.segment) * PERIOD - QUIET

    def first_read(self):
        # each bit is read three quarters into its clock, after the latch has settled
        return TCLK + (self.warm_up + 0.75) * PERIOD


# DECKS
def surroundings(resumed):
    text = (ROOT / "benches" / "sdm_env.spice").read_text().replace("$ROOT", str(ROOT))
    if not resumed:
        return text

    # Supplies and references sit at their final values, and the first clock edge comes QUIET
    # after the restart, as it did after the segment's end.
    text, ramps = re.subn(r"PWL\(0 0 1u ([^)]+)\)", r"\1", text)
    text, clocks = re.subn(r"\btclk=1\.5u\b", f"tclk={QUIET:g}", text)
    if ramps != 5 or clocks != 1:
        raise SimulationError("the modulator's surroundings no longer hold the ramps and clock start this run edits")
    return text


def deck(record, index, header, netlist, initial):
    start, stop = record.start(index), record.end(index)
    phase = (360.0 * record.tone * start) % 360.0
    peak = record.amplitude / 2
    return f"""reuna-trim modulator sine record, segment {index + 1} of {record.segments}
.include {header}
.include {netlist}
{surroundings(index > 0)}
* INPUT, CAL LOW, TRIM CODE {TRIM_CODE}
Vinp inp_s 0 SIN(0.6 {peak:g} {record.tone:g} 0 0 {phase:.12g})
Vinn inn_s 0 SIN(0.6 {-peak:g} {record.tone:g} 0 0 {phase:.12g})
Vcal cal_s 0 0
{trim_sources(TRIM_CODE)}

* STATE AT THE SEGMENT'S START
{initial}

.save v(d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.tran 1n {stop - start:.12e}
.control
run
rusage trantime traniter accept rejected
wrdata d.txt v(d)
wrdata y.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrnodev state.ic
quit
.endc
.end
"""


def initial_conditions(path):
    """.ic lines of the saved node voltages, without the nodes that sources drive."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"{path}:{number}: not a node voltage: {line!r}")
        node, value = match.groups()
        float(value)
        if not SOURCE_NODES.match(node):
            lines.append(f".ic v({node})={value}")
    if len(lines) < IC_MINIMUM:
        raise SimulationError(f"{path}: only {len(lines)} node voltages")
    return "\n".join(lines)


# CHECKPOINTS
def included(path, seen):
    """The file and every file it includes, each once."""
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return
    seen.append(path)
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)))
            included(target if target.is_absolute() else path.parent / target, seen)


def files_key(header, netlist):
    """A key of every file the decks read, so that a changed circuit starts afresh."""
    digest = hashlib.sha256()
    files = []
    for path in (header, netlist, ROOT / "benches" / "sdm_env.spice"):
        included(path, files)
    for path in files:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_segments(record, state, minutes):
    """Run every segment not yet done with the same deck, each from the last one's end."""
    header, netlist = signoff_files()
    files = files_key(header, netlist)
    for index in range(record.segments):
        folder = state / f"segment{index:02d}"
        initial = "" if index == 0 else initial_conditions(state / f"segment{index - 1:02d}" / "state.ic")
        text = deck(record, index, header, netlist, initial)
        key = hashlib.sha256((files + text).encode()).hexdigest()
        done = folder / "done"
        outputs = [folder / name for name in ("d.txt", "y.txt", "state.ic")]
        if done.is_file() and done.read_text().strip() == key and all(path.is_file() for path in outputs):
            print(f"segment {index + 1} of {record.segments}: kept from an earlier run", flush=True)
            continue
        done.unlink(missing_ok=True)
        for path in outputs:
            path.unlink(missing_ok=True)
        run_deck(folder, "segment", text, minutes)
        done.write_text(key + "\n")
        print(f"segment {index + 1} of {record.segments}: done", flush=True)


def joined_trace(record, state, name, column):
    """One trace in global time from every segment, the repeated point at each seam dropped."""
    times, values = [], []
    for index in range(record.segments):
        path = state / f"segment{index:02d}" / name
        data = np.loadtxt(path, ndmin=2)
        time = data[:, 0] + record.start(index)
        value = data[:, column]
        if index:
            time, value = time[1:], value[1:]
        times.append(time)
        values.append(value)
    return np.concatenate(times), np.concatenate(values)


def write_trace(path, time, value):
    with open(path, "w") as handle:
        for point, level in zip(time, value):
            handle.write(f"{point:.12e} {level:.6e}\n")


def y1_at(record, state, instants):
    time, plus = joined_trace(record, state, "y.txt", 1)
    _, minus = joined_trace(record, state, "y.txt", 3)
    return np.interp(instants, time, plus - minus)


def bits_of(record, state, folder, vddd):
    time, value = joined_trace(record, state, "d.txt", 1)
    write_trace(folder / "d.txt", time, value)
    return sample_bits(*load_trace(folder / "d.txt"), record.first_read(), PERIOD, record.clocks, vddd / 2)


def record_command(args, folder, vddd):
    record = Record(args.warm_up, args.clocks, args.segment, args.tone, args.amplitude)
    state = Path(args.state) if Path(args.state).is_absolute() else ROOT / args.state
    run_segments(record, state, args.minutes)
    bits = bits_of(record, state, folder, vddd)
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    print(f"ones = {int(bits.sum())}")
    print(f"segments = {record.segments}")
    if record.clocks >= 1024:
        print(f"sndr_db = {sndr_db(bits_to_levels(bits), 1 / PERIOD, args.tone, BAND_HZ):.2f}")


def split_command(args, folder, vddd):
    """The same clocks run whole and in two segments, compared bit by bit and on y1."""
    whole = Record(args.warm_up, args.clocks, args.clocks, args.tone, args.amplitude)
    split = Record(args.warm_up, args.clocks, args.clocks // 2, args.tone, args.amplitude)
    runs = {}
    for name, record in (("whole", whole), ("split", split)):
        state = folder / name
        run_segments(record, state, args.minutes)
        runs[name] = (record, state, bits_of(record, state, folder / name, vddd))

    seam = split.start(1)
    after = seam + PERIOD * np.arange(1, args.clocks // 2 + 1)
    y1_whole = y1_at(whole, runs["whole"][1], np.append(seam, after))
    y1_split = y1_at(split, runs["split"][1], np.append(seam, after))
    saved = np.loadtxt(runs["split"][1] / "segment00" / "y.txt", ndmin=2)[-1]
    restored = np.loadtxt(runs["split"][1] / "segment01" / "y.txt", ndmin=2)[0]
    differing = int(np.sum(runs["whole"][2] != runs["split"][2]))
    print(f"bits_differing = {differing}")
    print(f"y1_seam_whole_mv = {y1_whole[0] * 1e3:.4f}")
    print(f"y1_seam_saved_mv = {(saved[1] - saved[3]) * 1e3:.4f}")
    print(f"y1_seam_restored_mv = {(restored[1] - restored[3]) * 1e3:.4f}")
    print(f"y1_after_seam_max_uv = {np.max(np.abs(y1_split[1:] - y1_whole[1:])) * 1e6:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["record", "split"])
    parser.add_argument("--warm-up", type=int, default=64)
    parser.add_argument("--clocks", type=int, default=4096)
    parser.add_argument("--segment", type=int, default=256)
    parser.add_argument("--tone", type=float, default=6250.0)
    parser.add_argument("--amplitude", type=float, default=0.25, help="differential peak, V")
    parser.add_argument("--state", help="checkpoint folder, kept between runs (record)")
    parser.add_argument("--minutes", type=float, default=60, help="limit for one segment")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
        if not vddd > 0:
            raise SimulationError("SIGNOFF_VDDD is not set")
        if args.run == "record":
            if not args.state:
                raise ValueError("a record needs --state")
            record_command(args, folder, vddd)
        else:
            if args.clocks % 2:
                raise ValueError("a split run needs an even number of clocks")
            split_command(args, folder, vddd)
    except (SimulationError, TraceError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
