from pathlib import Path

import numpy as np
import pytest

from reuna import sine
from reuna.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


# SEGMENT TIMES
def test_segments_end_just_before_a_rising_edge():
    record = sine.Record(warm_up=64, clocks=4096, segment=256, tone=6250, amplitude=0.25)
    assert record.segments == 16
    assert record.start(0) == 0
    edge = sine.TCLK + (64 + 256) * sine.PERIOD
    assert record.end(0) == pytest.approx(edge - sine.QUIET)
    assert record.start(1) == record.end(0)
    assert record.end(15) == pytest.approx(sine.TCLK + (64 + 4096) * sine.PERIOD - sine.QUIET)


def test_every_bit_is_read_inside_its_segment():
    record = sine.Record(warm_up=8, clocks=64, segment=32, tone=6250, amplitude=0.25)
    reads = record.first_read() + sine.PERIOD * np.arange(64)
    for index in range(2):
        inside = (reads > record.start(index)) & (reads < record.end(index))
        assert inside.sum() == 32


def test_record_must_be_whole_segments():
    with pytest.raises(ValueError):
        sine.Record(warm_up=8, clocks=100, segment=32, tone=6250, amplitude=0.25)


# RESTART
def test_initial_conditions_leave_out_driven_nodes(monkeypatch):
    monkeypatch.setattr(sine, "IC_MINIMUM", 1)
    lines = sine.initial_conditions(CASES / "sine_state.ic").splitlines()
    assert ".ic v(xdut.y1p)=0.641235" in lines
    assert ".ic v(vinp)=0.683512" in lines
    assert not [line for line in lines if "_s)" in line or "vdda" in line or "vddd" in line]
    assert len(lines) == 5


def test_initial_conditions_refuse_a_garbled_line(monkeypatch):
    monkeypatch.setattr(sine, "IC_MINIMUM", 1)
    with pytest.raises(SimulationError):
        sine.initial_conditions(CASES / "sine_state_garbled.ic")


def test_initial_conditions_refuse_a_short_file():
    with pytest.raises(SimulationError):
        sine.initial_conditions(CASES / "sine_state.ic")


def test_restart_deck_holds_no_ramp_and_a_shifted_clock():
    text = sine.surroundings(resumed=True)
    assert "PWL" not in text
    assert "tclk=2e-09" in text
    assert "tclk=1.5u" in sine.surroundings(resumed=False)


def test_restart_deck_continues_the_tone(tmp_path):
    record = sine.Record(warm_up=8, clocks=64, segment=32, tone=6250, amplitude=0.25)
    text = sine.deck(record, 1, "h.spice", "n.spice", ".ic v(x)=1")
    phase = 360 * 6250 * record.start(1) % 360
    assert f"SIN(0.6 0.125 6250 0 0 {phase:.12g})" in text
    assert f"SIN(0.6 -0.125 6250 0 0 {phase:.12g})" in text
    assert ".ic v(x)=1" in text


def test_joined_trace_drops_the_repeated_seam_point(tmp_path):
    record = sine.Record(warm_up=8, clocks=64, segment=32, tone=6250, amplitude=0.25)
    for index in range(2):
        folder = tmp_path / f"segment{index:02d}"
        folder.mkdir()
        length = record.end(index) - record.start(index)
        np.savetxt(folder / "d.txt", [[0, index], [length / 2, index], [length, index + 0.5]])
    time, value = sine.joined_trace(record, tmp_path, "d.txt", 1)
    assert len(time) == 5
    assert np.all(np.diff(time) > 0)
    assert time[2] == pytest.approx(record.start(1))
    assert value[2] == 0.5
    assert time[-1] == pytest.approx(record.end(1))
