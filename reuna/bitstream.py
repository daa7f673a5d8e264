"""Read a simulated bitstream and sample it once per clock."""

from pathlib import Path

import numpy as np


class TraceError(ValueError):
    """A trace that cannot give the bits asked of it."""


def load_trace(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise TraceError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two points")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: a point is not finite")
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return time, value


def sample_bits(time, value, start, period, count, threshold):
    """Bits at start + k * period for k < count, 1 where the trace is above threshold.

    Each bit is the last trace point at or before its instant, as a latch would hold it.
    """
    if period <= 0 or count <= 0:
        raise TraceError("period and count must be positive")
    instants = start + period * np.arange(count)
    if instants[0] < time[0]:
        raise TraceError(f"the first sample at {instants[0]:.6g} s precedes the trace")
    if instants[-1] > time[-1]:
        kept = int(np.sum(instants <= time[-1]))
        raise TraceError(f"the trace ends at {time[-1]:.6g} s, after {kept} of {count} samples")
    index = np.searchsorted(time, instants, side="right") - 1
    return (value[index] > threshold).astype(int)
