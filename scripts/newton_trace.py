"""Print the Newton iterations that a stopped transient tried after its last accepted point.

Reads the records of scripts/newton_trace.c and the raw file of the same run (written with
`.save all` and `write`). For every step tried after the last accepted time point it prints
the step's offset from that point, its iterations, and the nodes that moved most in each
iteration. Solution entries are named by matching their values at the start of the first
try with the raw file's last row; an entry whose value is not unique there keeps its index.

    python3 scripts/newton_trace.py RAW TRACE SIZE [ITERATIONS]

ITERATIONS (default 30) is how many iterations of each try are printed.
"""
import sys

import numpy as np


def read_raw(path):
    names, count, points = [], None, None
    with open(path, "rb") as f:
        while True:
            line = f.readline()
            if not line:
                sys.exit(f"newton_trace: {path} has no binary section")
            line = line.decode("latin-1")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [f.readline().decode("latin-1").split()[1] for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = np.fromfile(f, dtype=np.float64)
    rows = len(data) // count
    if not names or rows < 1 or (points is not None and rows > points):
        sys.exit(f"newton_trace: {path} is not a binary raw file of a transient run")
    return names, data[: rows * count].reshape(rows, count)


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    names, rows = read_raw(sys.argv[1])
    size = int(sys.argv[3])
    shown = int(sys.argv[4]) if len(sys.argv) == 5 else 30
    records = np.fromfile(sys.argv[2], dtype=np.float64)
    if len(records) % (size + 1):
        sys.exit("newton_trace: the trace does not divide into records of SIZE + 1 values")
    records = records.reshape(-1, size + 1)
    times, vectors = records[:, 0], records[:, 1:]
    last = rows[-1]
    accepted = np.flatnonzero(times == last[0])
    if not len(accepted):
        sys.exit("newton_trace: the trace holds no iteration at the last accepted time point")
    begin = accepted[0]
    while begin < len(times) and times[begin] == last[0]:
        begin += 1
    if begin == len(times):
        sys.exit("newton_trace: no step was tried after the last accepted time point")
    start = vectors[begin]
    label = {}
    for i in range(1, size):
        match = np.flatnonzero(np.abs(last[1:] - start[i]) <= 1e-13 * max(1e-3, abs(start[i])))
        label[i] = names[match[0] + 1] if len(match) == 1 else f"#{i}"
    print(f"last accepted point {last[0]:.9e} s")
    tries = np.split(np.arange(begin, len(times)), np.flatnonzero(np.diff(times[begin:])) + 1)
    for k, tried in enumerate(tries):
        print(f"try {k + 1}: step {1e9 * (times[tried[0]] - last[0]):.4f} ns, {len(tried)} iterations")
        previous = vectors[tried[0]]
        for j in tried[1:shown + 1]:
            change = vectors[j] - previous
            previous = vectors[j]
            size_of = np.where(np.isnan(change), np.inf, np.abs(change))
            order = np.argsort(-size_of[1:], kind="stable")[:4] + 1
            print("   " + "  ".join(f"{label[i]} {change[i]:+.3g}" for i in order))


if __name__ == "__main__":
    main()
