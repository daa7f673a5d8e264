import numpy as np
import pytest

from reuna import cli
from reuna.track import ideal_ones, sine_input, window_errors, worst

from test_bitstream import CASES

PERIOD = 195.3125e-9
# the tracking bench's timing with the clock at t = 0: bit n read at n + 0.75 periods
TRACK = ["--period", "195.3125e-9", "--start", str(24.75 * PERIOD), "--count", "256", "--count", "256",
         "--threshold", "0.6", "--tone", "10e3", "--sine-start", str(22 * PERIOD), "--lag", "2.25"]


def run_track(monkeypatch, capsys, trace="ideal_track_536.txt", amplitude="0.5", *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = cli.main(["track", "--trace", trace, "--amplitude", amplitude, *TRACK, *extra])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_ideal_loop_tracks_within_a_count(monkeypatch, capsys):
    status, figures, _ = run_track(monkeypatch, capsys)
    assert status == 0
    # a half period of a -6 dBFS sine averages 0.5 * 2 / pi, about 168.7 ones of 256
    assert abs(int(figures["ones0"]) - 168.7) < 1.5
    assert abs(int(figures["ones1"]) - 87.3) < 1.5
    assert abs(float(figures["window_error"])) < 1.0


def test_doubled_amplitude_shows(monkeypatch, capsys):
    status, figures, _ = run_track(monkeypatch, capsys, "ideal_track_536.txt", "1.0")
    assert status == 0
    assert abs(float(figures["window_error"])) > 35


def test_swapped_input_sign_shows(monkeypatch, capsys):
    status, figures, _ = run_track(monkeypatch, capsys, "ideal_track_536.txt", "-0.5")
    assert status == 0
    assert float(figures["error0"]) > 70
    assert float(figures["error1"]) < -70


def test_truncated_record_fails(monkeypatch, capsys):
    status, figures, err = run_track(monkeypatch, capsys, "truncated.txt")
    assert status != 0
    assert "window_error" not in figures
    assert "ends" in err


def test_missing_sine_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = cli.main(["track", "--trace", "ideal_track_536.txt", *TRACK[:-2]])
    assert status != 0


def test_worst_keeps_sign_in_both_orders():
    assert worst([3.0, -1.0]) == 3.0
    assert worst([-1.0, 3.0]) == 3.0
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0


def test_window_errors_known():
    bits = np.array([1] * 200 + [0] * 56 + [1] * 50 + [0] * 206)
    inputs = np.array([0.5] * 256 + [-0.5] * 256)
    assert window_errors(bits, [256, 256], inputs) == [8.0, -14.0]


def test_ideal_count_of_a_mean():
    assert ideal_ones(np.full(256, 0.5)) == 192
    assert ideal_ones(np.zeros(256)) == 128
    with pytest.raises(ValueError):
        ideal_ones(np.full(4, 1.5))


def test_sine_waits_for_its_start():
    values = sine_input([0.0, 1e-6, 1e-6 + 25e-6], 0.5, 10e3, 1e-6)
    assert values == pytest.approx([0.0, 0.0, 0.5])


# the 20 kHz bench: 8 clocks of warm-up, phase 0 in clock 6, two windows of 128
TRACK_20K = ["--period", "195.3125e-9", "--start", str(8.75 * PERIOD), "--count", "128", "--count", "128",
             "--threshold", "0.6", "--tone", "20e3", "--sine-start", str(6 * PERIOD), "--lag", "2.25"]


def run_track_20k(monkeypatch, capsys, trace, amplitude="0.5"):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status = cli.main(["track", "--trace", trace, "--amplitude", amplitude, *TRACK_20K])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_ideal_loop_20k_known_windows(monkeypatch, capsys):
    status, figures, _ = run_track_20k(monkeypatch, capsys, "ideal_track_264.txt")
    assert status == 0
    # a half period of a -6 dBFS sine averages 0.5 * 2 / pi, so the ideal count is 84.37 of 128
    assert figures["ones0"] == "84"
    assert figures["ones1"] == "44"
    assert float(figures["error0"]) == pytest.approx(-0.37, abs=0.006)
    assert float(figures["error1"]) == pytest.approx(0.37, abs=0.006)
    assert float(figures["window_error"]) == pytest.approx(-0.37, abs=0.006)


def test_20k_doubled_amplitude_and_swapped_sign_show(monkeypatch, capsys):
    status, figures, _ = run_track_20k(monkeypatch, capsys, "ideal_track_264.txt", "1.0")
    assert status == 0
    assert float(figures["window_error"]) == pytest.approx(-20.74, abs=0.01)
    status, figures, _ = run_track_20k(monkeypatch, capsys, "ideal_track_264.txt", "-0.5")
    assert status == 0
    assert float(figures["error0"]) == pytest.approx(40.37, abs=0.01)
    assert float(figures["error1"]) == pytest.approx(-40.37, abs=0.01)


def test_20k_worst_window_in_both_orders(monkeypatch, capsys):
    status, figures, _ = run_track_20k(monkeypatch, capsys, "track_264_plus3_minus1.txt")
    assert status == 0
    assert float(figures["error0"]) == pytest.approx(2.63, abs=0.006)
    assert float(figures["error1"]) == pytest.approx(-0.63, abs=0.006)
    assert float(figures["window_error"]) == pytest.approx(2.63, abs=0.006)
    status, figures, _ = run_track_20k(monkeypatch, capsys, "track_264_plus1_minus3.txt")
    assert status == 0
    assert float(figures["error0"]) == pytest.approx(0.63, abs=0.006)
    assert float(figures["error1"]) == pytest.approx(-2.63, abs=0.006)
    assert float(figures["window_error"]) == pytest.approx(-2.63, abs=0.006)


@pytest.mark.parametrize("trace, message", [("track_264_truncated.txt", "ends"),
                                            ("track_264_garbled.txt", "not a number")])
def test_20k_broken_trace_fails(monkeypatch, capsys, trace, message):
    status, figures, err = run_track_20k(monkeypatch, capsys, trace)
    assert status != 0
    assert "window_error" not in figures
    assert message in err
