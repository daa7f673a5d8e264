"""Figures of a bitstream trace, printed as 'name = value' for the testbench runner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .bitstream import TraceError, load_trace, sample_bits
from .spectrum import bits_to_levels, sndr_db
from .track import sine_input, window_errors, worst


def trace_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return Path(folder) / name


def read_bits(args, start, count):
    time, value = load_trace(trace_path(args.trace))
    return sample_bits(time, value, start, args.period, count, args.threshold)


def ones(args):
    if len(args.start) != len(args.count) or not args.start:
        raise TraceError("give one --count for each --start")
    counts = [int(read_bits(args, start, count).sum()) for start, count in zip(args.start, args.count)]
    for index, value in enumerate(counts):
        print(f"ones{index} = {value}")
    if args.expect is not None:
        print(f"ones_error = {counts[0] - args.expect}")


def sndr(args):
    bits = read_bits(args, args.start[0], args.count[0])
    value = sndr_db(bits_to_levels(bits), 1 / args.period, args.tone, args.band)
    print(f"ones = {int(bits.sum())}")
    print(f"sndr_db = {value:.2f}")


def track(args):
    if len(args.start) != 1 or not args.count:
        raise TraceError("track takes one --start and a --count for each window")
    if args.tone is None or args.amplitude is None or args.sine_start is None or args.lag is None:
        raise TraceError("track needs --tone, --amplitude, --sine-start and --lag")
    total = sum(args.count)
    bits = read_bits(args, args.start[0], total)
    reads = args.start[0] + args.period * np.arange(total)
    inputs = sine_input(reads - args.lag * args.period, args.amplitude, args.tone, args.sine_start)
    errors = window_errors(bits, args.count, inputs)
    first = 0
    for index, (count, error) in enumerate(zip(args.count, errors)):
        print(f"ones{index} = {int(bits[first:first + count].sum())}")
        print(f"error{index} = {error:.2f}")
        first += count
    print(f"window_error = {worst(errors):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reuna.cli")
    parser.add_argument("figure", choices=["ones", "sndr", "track"])
    parser.add_argument("--trace", default="d.txt", help="wrdata file in the run folder")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--start", type=float, action="append", default=[])
    parser.add_argument("--count", type=int, action="append", default=[])
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--expect", type=int)
    parser.add_argument("--tone", type=float)
    parser.add_argument("--band", type=float, default=20e3)
    parser.add_argument("--amplitude", type=float, help="sine peak in full-scale units")
    parser.add_argument("--sine-start", type=float, help="instant of the sine's phase 0, s")
    parser.add_argument("--lag", type=float, help="periods from an input sample to the bit it makes")
    args = parser.parse_args(argv)
    try:
        if args.figure == "ones":
            ones(args)
        elif args.figure == "track":
            track(args)
        else:
            if args.tone is None or len(args.start) != 1 or len(args.count) != 1:
                raise TraceError("sndr takes one --start, one --count and --tone")
            sndr(args)
    except (TraceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
