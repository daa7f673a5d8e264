"""The decimation filter: integer reference, frequency response, Icarus benches and word SNDR."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .cal import LogicError, compile_logic, run_logic
from .model import FULL_SCALE, ModelError, run_model, sine
from .spectrum import bits_to_levels, sndr_db

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "decim_coefficients.sv"
SOURCES = [PACKAGE, ROOT / "rtl" / "decim.sv"]
TABLE = ROOT / "tests" / "cases" / "decim_coefficients.txt"
PARAMS = ROOT / "tests" / "cases" / "model_ideal_params.txt"

CLOCK_HZ = 5.12e6
WORD_HZ = 40e3
BAND_HZ = 20e3
PASS_HZ = 19.52e3
STOP_HZ = 20.48e3
RATIO = 32
FRAME = 128             # clocks a word
WIDTH = 20              # samples between stages, full scale 2**18
WORD_BITS = 16
CIC_LAST = 25           # last bit of CIC frame m is bit 32 m + 25, because of the integrator registers
WORD_EDGE = 257         # clock edge, from the frame's first bit, that raises the word's strobe
SETS = ("equalizer", "halfband1", "halfband2")


class DecimError(ValueError):
    """A coefficient set, bit file or run that cannot give its figures."""


# COEFFICIENTS
def check_sets(sets, where):
    for name in ("cic_order", "shift") + SETS:
        if name not in sets or len(sets[name]) == 0:
            raise DecimError(f"{where}: no {name}")
    return {name: (int(values[0]) if name in ("cic_order", "shift") else np.array(values, dtype=np.int64))
            for name, values in sets.items()}


def read_table(path=TABLE):
    """Coefficient sets as the generator wrote them for Python."""
    path = Path(path)
    if not path.is_file():
        raise DecimError(f"{path}: no such coefficient table")
    sets = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            name, index, value = fields[0], int(fields[1]), int(fields[2])
        except (IndexError, ValueError):
            raise DecimError(f"{path}:{number}: expected 'set index value', got {line!r}") from None
        if len(fields) != 3:
            raise DecimError(f"{path}:{number}: expected 'set index value', got {line!r}")
        values = sets.setdefault(name, [])
        if index != len(values):
            raise DecimError(f"{path}:{number}: index {index} of {name} out of order")
        values.append(value)
    return check_sets(sets, path)


PARAMETER = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;")
FUNCTION = re.compile(r"^\s*function\b.*\b(\w+)_tap\s*\(")
ENTRY = re.compile(r"^\s*(\d+)\s*:\s*return\s+(-?)\s*(\d+)'sd(\d+)\s*;")


def read_package(path=PACKAGE):
    """Coefficient sets as the RTL holds them, from the case tables of the package."""
    path = Path(path)
    if not path.is_file():
        raise DecimError(f"{path}: no such package")
    sets = {}
    parameters = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = PARAMETER.match(line)
        if match:
            parameters[match.group(1)] = int(match.group(2))
            if match.group(1) in ("CIC_ORDER", "SHIFT"):
                sets[match.group(1).lower()] = [int(match.group(2))]
            continue
        match = FUNCTION.match(line)
        if match:
            current = match.group(1)
            sets[current] = []
            continue
        if "endfunction" in line:
            current = None
            continue
        if current is None or not re.match(r"^\s*\d+\s*:", line):
            continue
        match = ENTRY.match(line)
        if not match:
            raise DecimError(f"{path}:{number}: cannot read the tap {line.strip()!r}")
        index, sign, _, value = match.groups()
        if int(index) != len(sets[current]):
            raise DecimError(f"{path}:{number}: index {index} of {current} out of order")
        sets[current].append(-int(value) if sign else int(value))
    sizes = {"equalizer": "EQUALIZER_SIDE", "halfband1": "HALFBAND1_PAIRS", "halfband2": "HALFBAND2_PAIRS"}
    for name, size in sizes.items():
        if size not in parameters:
            raise DecimError(f"{path}: no {size}")
        wanted = parameters[size] + (1 if name == "equalizer" else 0)
        if len(sets.get(name, [])) != wanted:
            raise DecimError(f"{path}: {name} holds {len(sets.get(name, []))} taps, not {wanted}")
    return check_sets(sets, path)


def halfband_taps(pairs, shift):
    full = np.zeros(4 * len(pairs) - 1, dtype=np.int64)
    full[0::2] = np.concatenate([pairs, pairs[::-1]])
    full[2 * len(pairs) - 1] = 1 << (shift - 1)
    return full


def symmetric_taps(unique):
    return np.concatenate([unique, unique[-2::-1]])


def cic_taps(order):
    taps = np.ones(1, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(RATIO, dtype=np.int64))
    return taps


# INTEGER REFERENCE
def round_saturate(total, shift, width):
    value = (total + (1 << (shift - 1))) >> shift
    return np.clip(value, -(1 << (width - 1)), (1 << (width - 1)) - 1)


def decimate_halfband(samples, taps, shift, width):
    """Outputs after the second sample of each pair, from a zero state."""
    count = len(samples) // 2
    total = np.convolve(samples, taps)[1:2 * count:2]
    return round_saturate(total, shift, width)


def filter_bits(bits, sets, extra_bits=0):
    """Words of a bit record that starts from reset, one for each whole frame of 128 bits.

    extra_bits keeps that many more bits of the last stage, to show what the word's own
    rounding costs. The RTL has none.
    """
    bits = np.asarray(bits, dtype=np.int64)
    order, shift = sets["cic_order"], sets["shift"]
    frames = len(bits) // RATIO
    full_scale = 5 * order

    # CIC
    sums = np.convolve(bits, cic_taps(order))[CIC_LAST:CIC_LAST + RATIO * frames:RATIO]
    cic = ((sums + (1 << (full_scale - 20))) >> (full_scale - 19)) - (1 << 18)

    # EQUALIZER, HALF-BANDS
    taps = symmetric_taps(sets["equalizer"])
    equalized = round_saturate(np.convolve(cic, taps)[:len(cic)], shift, WIDTH)
    first = decimate_halfband(equalized, halfband_taps(sets["halfband1"], shift), shift, WIDTH)
    return decimate_halfband(first, halfband_taps(sets["halfband2"], shift), shift + 3 - extra_bits,
                             WORD_BITS + extra_bits)


def span_bits(sets):
    """Bits that one word depends on."""
    return (len(cic_taps(sets["cic_order"])) + RATIO * (len(symmetric_taps(sets["equalizer"])) - 1)
            + RATIO * (len(halfband_taps(sets["halfband1"], 1)) - 1)
            + 2 * RATIO * (len(halfband_taps(sets["halfband2"], 1)) - 1))


def expected_strobes(lines, sets):
    """Clock edge and word of every strobe for rows of (rst_n, d), one row a clock edge."""
    lines = np.asarray(lines, dtype=np.int64)
    strobes = []
    start = 0
    while start < len(lines):
        if lines[start, 0] == 0:
            start += 1
            continue
        end = start
        while end < len(lines) and lines[end, 0] == 1:
            end += 1
        for index, word in enumerate(filter_bits(lines[start:end, 1], sets)):
            edge = start + FRAME * index + WORD_EDGE
            if edge < end:
                strobes.append((edge, int(word)))
        start = end
    return strobes


# FREQUENCY RESPONSE
def response_figures(sets):
    """Ripple and stop band of the whole chain, relative to its DC gain.

    Every stage is evaluated on one grid of 80 kHz / 65536 steps from DC to 2.56 MHz, so that
    20 kHz falls on the grid and the stop band's ripples (about 170 Hz apart) are resolved.
    """
    shift = sets["shift"]
    points = 1 << 16
    step = WORD_HZ * 2 / points
    index = np.arange(int(round(CLOCK_HZ / 2 / step)) + 1)
    frequency = index * step

    angle = np.pi * frequency / CLOCK_HZ
    cic = np.ones_like(frequency)
    inside = index > 0
    cic[inside] = np.sin(RATIO * angle[inside]) / (RATIO * np.sin(angle[inside]))
    chain = np.abs(cic) ** sets["cic_order"]

    for taps, length in ((symmetric_taps(sets["equalizer"]), 2 * points),
                         (halfband_taps(sets["halfband1"], shift), 2 * points),
                         (halfband_taps(sets["halfband2"], shift), points)):
        spectrum = np.abs(np.fft.fft(taps / 2.0**shift, length))
        chain = chain * spectrum[index % length]

    gain = chain / chain[0]
    band = gain[:int(BAND_HZ / step) + 1]
    passband = gain[:int(PASS_HZ / step) + 1]
    stop = gain[int(math.ceil(STOP_HZ / step)):]
    worst = int(np.argmax(stop))
    return {
        "ripple_db": 20 * math.log10(band.max() / band.min()),
        "ripple_1952_db": 20 * math.log10(passband.max() / passband.min()),
        "stop_db": -20 * math.log10(stop[worst]),
        "stop_hz": frequency[int(math.ceil(STOP_HZ / step)) + worst],
    }


# BIT FILES AND SPECTRA
def read_bits(path):
    """Bits of a file, one 0 or 1 a line or strings of 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise DecimError(f"{path}: no such bit file")
    text = "".join(path.read_text().split())
    if not text:
        raise DecimError(f"{path}: no bits")
    if set(text) - {"0", "1"}:
        raise DecimError(f"{path}: holds characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(np.int64) - ord("0")


def periodic_sndr_db(samples, rate, tone_hz, band_hz):
    """SNDR in 0..band_hz of a record that holds whole periods of everything in it.

    No window is needed for such a record: the tone is its own bin and every other bin in the
    band, DC left out, is noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not np.all(np.isfinite(samples)):
        raise DecimError(f"{count} samples are too few or not finite")
    tone_bin = tone_hz * count / rate
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise DecimError(f"the tone lies at bin {tone_bin:.4f}, not on a bin")
    tone_bin = int(round(tone_bin))
    band_bin = min(int(band_hz * count / rate), count // 2)
    if not 1 <= tone_bin < band_bin:
        raise DecimError(f"tone bin {tone_bin} is not inside the band of {band_bin} bins")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(count + 1) // 2] *= 2
    noise = power[1:band_bin + 1].sum() - power[tone_bin]
    if noise <= 0:
        raise DecimError("no noise in the band")
    return 10 * math.log10(power[tone_bin] / noise)


# COMMANDS
def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def response_command(args):
    for name, value in response_figures(read_package(args.package)).items():
        print(f"{name} = {value:.4f}" if name != "stop_hz" else f"{name} = {value:.1f}")


def stimulus(params, folder):
    """Rows of (rst_n, d): reset, a -6 dBFS model record, steady and random bits, a reset mid-record.

    A word reaches about 15000 bits back, so every record is at least that long.
    """
    rng = np.random.default_rng(seed())
    model = run_model(params, sine(-6.0, 19, 16384), 16384, seed(), folder=folder)

    # The largest stable input stepped from -0.944 to +0.944 of full scale overshoots the
    # 16-bit word by about 6 %, so this record drives the output saturation.
    largest = 0.944 * FULL_SCALE
    step = run_model(params, lambda n: largest if n >= 24000 else -largest, 56000, seed(), folder=folder)
    records = [
        (0, np.zeros(3, dtype=np.int64)),
        (1, model),
        (1, step),
        (1, np.ones(15000, dtype=np.int64)),
        (1, np.zeros(15000, dtype=np.int64)),
        (1, np.arange(15000) % 2),
        (1, rng.integers(0, 2, 16451)),
        (0, np.zeros(5, dtype=np.int64)),    # 67 clocks into a frame
        (1, rng.integers(0, 2, 20000)),
    ]
    return [(level, int(value)) for level, record in records for value in record]


def bench_command(args):
    folder = run_folder()
    sets = read_table(args.table)
    rows = stimulus(args.params, folder)
    strobes = expected_strobes(rows, sets)
    (folder / "decim_stimulus.txt").write_text(f"{len(rows)}\n" + "".join(f"{r} {d}\n" for r, d in rows))
    (folder / "decim_expected.txt").write_text(f"{len(strobes)}\n"
                                               + "".join(f"{edge} {word}\n" for edge, word in strobes))
    image = folder / "decim_tb.vvp"
    compile_logic("decim_tb", [ROOT / "benches" / "decim_tb.sv"] + SOURCES, image)
    figures = run_logic(image, [f"+stimulus={folder / 'decim_stimulus.txt'}",
                                f"+expected={folder / 'decim_expected.txt'}"],
                        folder / "decim_tb.log", ["failures", "strobes"])
    for line in (folder / "decim_tb.log").read_text().splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"expected_strobes = {len(strobes)}")
    print(f"strobes = {figures['strobes']}")
    print(f"failures = {figures['failures']}")


def reset_command(args):
    folder = run_folder()
    image = folder / "decim_reset.vvp"
    compile_logic("decim_reset", [ROOT / "benches" / "decim_reset.sv"] + SOURCES, image)
    figures = run_logic(image, [], folder / "decim_reset.log", ["unknown_outputs", "strobes"])
    print(f"strobes = {figures['strobes']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


SNDR_CLOCKS = 131072
SNDR_WARM_UP = 32768    # longer than one word's span of 30587 bits
SNDR_TONE_BIN = 154     # 6015.6 Hz, bin 154 of the bits and of the words


def sndr_command(args):
    folder = run_folder()
    sets = read_table(args.table)
    total = SNDR_WARM_UP + SNDR_CLOCKS
    bits = run_model(args.params, sine(-6.0, SNDR_TONE_BIN, SNDR_CLOCKS), total, seed(), folder=folder)
    tone_hz = SNDR_TONE_BIN * CLOCK_HZ / SNDR_CLOCKS
    record = bits[SNDR_WARM_UP:]
    count = SNDR_CLOCKS // FRAME
    words = filter_bits(bits, sets)[-count:]
    finer = filter_bits(bits, sets, extra_bits=8)[-count:] / 2.0**8
    bits_db = sndr_db(bits_to_levels(record), CLOCK_HZ, tone_hz, BAND_HZ, window="hann")
    words_db = sndr_db(words.astype(float), WORD_HZ, tone_hz, BAND_HZ, window="hann")
    finer_db = sndr_db(finer, WORD_HZ, tone_hz, BAND_HZ, window="hann")
    print(f"tone_hz = {tone_hz:.2f}")
    print(f"words = {len(words)}")
    print(f"word_peak = {int(np.abs(words).max())}")
    print(f"bits_sndr_db = {bits_db:.4f}")
    print(f"words_sndr_db = {words_db:.4f}")
    print(f"words_24bit_sndr_db = {finer_db:.4f}")
    print(f"sndr_loss_db = {words_db - bits_db:.4f}")


def words_command(args):
    sets = read_table(args.table)
    bits = read_bits(args.bits)
    if not 0 <= args.warm_up < len(bits):
        raise DecimError(f"a warm-up of {args.warm_up} leaves no record of {len(bits)} bits")
    record = bits[args.warm_up:]
    span = span_bits(sets)
    print(f"bits = {len(record)}")
    print(f"warm_up = {args.warm_up}")
    print(f"span_bits = {span}")
    if len(record) >= 64:
        print(f"bits_sndr_db = {sndr_db(bits_to_levels(record), CLOCK_HZ, args.tone, BAND_HZ):.2f}")

    if args.periodic:
        # Loop the record until the filter has forgotten its start, and keep the last pass.
        if len(record) % FRAME:
            raise DecimError(f"a looped record needs a whole number of {FRAME}-bit frames, not {len(record)} bits")
        passes = span // len(record) + 2
        words = filter_bits(np.tile(record, passes), sets)[-(len(record) // FRAME):]
        print(f"passes = {passes}")
        print(f"words = {len(words)}")
        print(f"bits_periodic_sndr_db = {periodic_sndr_db(bits_to_levels(record), CLOCK_HZ, args.tone, BAND_HZ):.2f}")
        print(f"words_sndr_db = {periodic_sndr_db(words, WORD_HZ, args.tone, BAND_HZ):.2f}")
        return

    words = filter_bits(bits, sets)
    first = max(0, -(-(span - CIC_LAST - (FRAME - RATIO) - 1) // FRAME))
    settled = words[first:]
    print(f"words = {len(words)}")
    print(f"settled_words = {len(settled)}")
    if len(settled) < 64:
        raise DecimError(f"only {len(settled)} settled words; a coherent record can be looped with --periodic")
    print(f"words_sndr_db = {sndr_db(settled.astype(float), WORD_HZ, args.tone, BAND_HZ):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuna.decim")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("response", help="ripple and stop band from the RTL's coefficients")
    run.add_argument("--package", type=Path, default=PACKAGE)
    run.set_defaults(action=response_command)
    for name, action, text in (("bench", bench_command, "RTL words against the reference in Icarus"),
                               ("sndr", sndr_command, "SNDR of bits and words of one model record")):
        run = commands.add_parser(name, help=text)
        run.add_argument("--params", type=Path, default=PARAMS, help="model parameters")
        run.add_argument("--table", type=Path, default=TABLE)
        run.set_defaults(action=action)
    run = commands.add_parser("reset", help="unknown outputs after reset")
    run.set_defaults(action=reset_command)
    run = commands.add_parser("words", help="SNDR of the words of a bit file")
    run.add_argument("bits", type=Path)
    run.add_argument("--tone", type=float, required=True, help="Hz")
    run.add_argument("--warm-up", type=int, default=0, help="leading bits before the record")
    run.add_argument("--periodic", action="store_true",
                     help="the record holds whole periods of the tone and is looped through the filter")
    run.add_argument("--table", type=Path, default=TABLE)
    run.set_defaults(action=words_command)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (DecimError, LogicError, ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
