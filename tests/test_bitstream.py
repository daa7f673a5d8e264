from pathlib import Path

import numpy as np
import pytest

from reuna import cli
from reuna.bitstream import TraceError, load_trace, sample_bits

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
# mid-period instants, clear of the 5 ns latch delay
START = 100e-9


def bits_of(name, count=256, start=START):
    time, value = load_trace(CASES / name)
    return sample_bits(time, value, start, PERIOD, count, 0.6)


def test_known_ones_density():
    assert bits_of("ones_192_of_256.txt").sum() == 192
    assert bits_of("ones_64_of_256.txt").sum() == 64


def test_bit_order_follows_time():
    assert list(bits_of("ones_64_of_256.txt", count=8)) == [0, 1, 0, 0, 0, 1, 0, 0]


def test_sample_before_the_latch_edge_holds_the_old_bit():
    # 2 ns after each clock edge the latch has not moved yet
    early = bits_of("ones_64_of_256.txt", count=8, start=2e-9 + PERIOD)
    assert list(early) == [0, 1, 0, 0, 0, 1, 0, 0]


def test_threshold_sense():
    time, value = load_trace(CASES / "ones_192_of_256.txt")
    inverted = sample_bits(time, 1.2 - value, START, PERIOD, 256, 0.6)
    assert inverted.sum() == 64


def test_truncated_trace_fails():
    with pytest.raises(TraceError, match="ends"):
        bits_of("truncated.txt")


def test_garbled_trace_fails():
    with pytest.raises(TraceError, match="not a number"):
        load_trace(CASES / "garbled.txt")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(TraceError, match="no such trace"):
        load_trace(tmp_path / "d.txt")


def test_backwards_time_fails(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(TraceError, match="backwards"):
        load_trace(path)


def run_cli(monkeypatch, capsys, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = cli.main(list(args))
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_cli_ones_error(monkeypatch, capsys):
    status, figures, _ = run_cli(monkeypatch, capsys, "ones", "--trace", "ones_192_of_256.txt",
                                 "--period", "200e-9", "--start", "100e-9", "--count", "256",
                                 "--threshold", "0.6", "--expect", "192")
    assert status == 0
    assert figures["ones_error"] == "0"


def test_cli_windows_in_both_orders(monkeypatch, capsys):
    common = ["--period", "200e-9", "--start", "100e-9", "--start", "25.7e-6",
              "--count", "128", "--count", "128", "--threshold", "0.6", "--expect", "64"]
    status, rising, _ = run_cli(monkeypatch, capsys, "ones", "--trace", "ones_32_then_96.txt", *common)
    assert status == 0
    assert (rising["ones0"], rising["ones1"], rising["ones_error"]) == ("32", "96", "-32")
    status, falling, _ = run_cli(monkeypatch, capsys, "ones", "--trace", "ones_96_then_32.txt", *common)
    assert status == 0
    assert (falling["ones0"], falling["ones1"], falling["ones_error"]) == ("96", "32", "32")


def test_cli_truncated_fails(monkeypatch, capsys):
    status, figures, err = run_cli(monkeypatch, capsys, "ones", "--trace", "truncated.txt",
                                   "--period", "200e-9", "--start", "100e-9", "--count", "256",
                                   "--threshold", "0.6", "--expect", "192")
    assert status != 0
    assert "ones_error" not in figures
    assert "ends" in err


def run_sndr(monkeypatch, capsys, tone):
    return run_cli(monkeypatch, capsys, "sndr", "--trace", "ideal_sine_4096.txt", "--period", "195.3125e-9",
                   "--start", "100e-9", "--count", "4096", "--threshold", "0.6", "--tone", tone)


def test_cli_sndr_of_an_ideal_loop(monkeypatch, capsys):
    # -6 dBFS at 6.25 kHz through the ideal loop; the spectrum test holds the same bits at 78 to 95 dB
    status, figures, _ = run_sndr(monkeypatch, capsys, "6250")
    assert status == 0
    assert 78 < float(figures["sndr_db"]) < 95


def test_cli_sndr_off_bin_fails(monkeypatch, capsys):
    status, figures, err = run_sndr(monkeypatch, capsys, "6000")
    assert status != 0
    assert "sndr_db" not in figures
    assert "bin" in err
