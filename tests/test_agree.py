import pytest

from reuna import agree
from reuna.ngspice import SimulationError, signoff_files


def test_ideal_ones_follow_the_input_sign():
    assert agree.ideal_ones(0.25) == 192
    assert agree.ideal_ones(-0.25) == 64
    assert agree.ideal_ones(0.0) == 128


def test_ideal_ones_scale_with_full_scale():
    assert agree.ideal_ones(0.5) == 256
    assert agree.ideal_ones(0.125, count=512) == 320


def test_deck_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        signoff_files()


def test_command_fails_without_an_input(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDIFF", raising=False)
    assert agree.main() == 1
    assert "SIGNOFF_VDIFF" in capsys.readouterr().err


def test_deck_holds_the_input_and_trim_code(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "sdm_env.spice").write_text(".include $ROOT/spice/sdm.spice\n")
    deck = agree.modulator_deck(-0.25, root)
    assert "Vinp inp_s 0 0.475000" in deck
    assert "Vinn inn_s 0 0.725000" in deck
    assert f".include {root}/spice/sdm.spice" in deck
    assert "Vt5 t5_s 0 {vddd}" in deck
    assert "Vt0 t0_s 0 {0}" in deck
