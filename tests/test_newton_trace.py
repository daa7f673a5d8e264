import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).parent.parent / "scripts" / "newton_trace.py"


def write_raw(path, names, rows):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    head += ["Binary:"]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        np.asarray(rows, dtype=np.float64).tofile(f)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_tries_after_the_last_accepted_point(tmp_path):
    # raw columns: time, a, b, c; ngspice's vector: ground, c, a, b
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(b)", "v(c)"],
              [[1e-9, 0.1, 0.2, 0.3], [2e-9, 0.15, 0.25, 0.35]])
    accepted = [2e-9, 0.0, 0.35, 0.15, 0.25]
    records = [
        [1e-9, 0.0, 0.3, 0.1, 0.2],
        accepted,                                   # iterations of the last accepted point
        [3e-9, 0.0, 0.35, 0.15, 0.25],              # first try starts there
        [3e-9, 0.0, 0.35, 5.15, 0.25],              # a jumps by 5 V
        [3e-9, 0.0, np.inf, 5.15, 0.25],            # c overflows
        [2.5e-9, 0.0, np.inf, 5.15, 0.25],          # second try starts from the overflow
        [2.5e-9, 0.0, np.inf, 5.15, np.nan],
    ]
    np.asarray(records, dtype=np.float64).tofile(tmp_path / "trace.bin")
    result = run(tmp_path / "run.raw", tmp_path / "trace.bin", 4)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "last accepted point 2.000000000e-09 s"
    assert lines[1] == "try 1: step 1.0000 ns, 3 iterations"
    assert lines[2].split()[:2] == ["v(a)", "+5"]
    assert lines[3].split()[:2] == ["v(c)", "+inf"]
    assert lines[4] == "try 2: step 0.5000 ns, 2 iterations"
    # inf - inf and nan - 0.25 are both nan, and both rank as the largest changes
    assert lines[5].split()[:4] == ["v(c)", "+nan", "v(b)", "+nan"]


def test_a_trace_that_does_not_divide_into_records_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], [[1e-9, 0.1]])
    np.zeros(7).tofile(tmp_path / "trace.bin")
    result = run(tmp_path / "run.raw", tmp_path / "trace.bin", 2)
    assert result.returncode != 0
    assert "SIZE + 1" in result.stderr


def test_a_trace_without_the_last_accepted_point_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], [[1e-9, 0.1]])
    np.asarray([[5e-9, 0.0, 0.2]]).tofile(tmp_path / "trace.bin")
    result = run(tmp_path / "run.raw", tmp_path / "trace.bin", 2)
    assert result.returncode != 0
    assert "no iteration at the last accepted time point" in result.stderr


def test_missing_arguments_fail():
    result = run()
    assert result.returncode != 0
