import pytest

from reuna import agree, ngspice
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
    root = fake_files(monkeypatch, tmp_path)
    (root / "benches" / "sdm_env.spice").write_text(".include $ROOT/spice/sdm.spice\n")
    deck = agree.modulator_deck(-0.25, root)
    assert "Vinp inp_s 0 0.475\n" in deck
    assert "Vinn inn_s 0 0.725\n" in deck
    assert f".include {root}/spice/sdm.spice" in deck
    assert "Vt5 t5_s 0 {vddd}" in deck
    assert "Vt0 t0_s 0 0\n" in deck
    assert ".tran 1n 5.306250000e-05\n" in deck
    assert ".tran 1n 5.306250000e-05 0 5e-10\n" in agree.modulator_deck(-0.25, root, 0.5e-9)


def fake_files(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "sdm_env.spice").write_text("* surroundings\n")
    return root


def high_trace(folder):
    stop = agree.TCLK + (agree.WARM_UP + agree.COUNTED + 1) * agree.PERIOD
    lines = [f"{index * agree.PERIOD / 8:.6e} 1.2" for index in range(int(stop / agree.PERIOD * 8))]
    (folder / "d.txt").write_text("\n".join(lines) + "\n")


def test_a_stopped_run_is_made_again_with_a_shorter_step(monkeypatch, tmp_path):
    root = fake_files(monkeypatch, tmp_path)
    decks = []

    def run(folder, name, text, minutes):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            high_trace(folder)
            raise SimulationError(f"{name}.sp: 'timestep too small' in {name}.log")
        high_trace(folder)
        return ""

    monkeypatch.setattr(ngspice, "run_deck", run)
    ones, stops = agree.transistor_ones(0.5, tmp_path / "run", root)
    assert (ones, stops) == (256, 1)
    assert " 0 5e-10\n" in decks[1] and " 0 5e-10\n" not in decks[0]


def test_a_second_stop_or_another_failure_fails(monkeypatch, tmp_path):
    root = fake_files(monkeypatch, tmp_path)

    def stopping(folder, name, text, minutes):
        raise SimulationError(f"{name}.sp: 'timestep too small' in {name}.log")

    monkeypatch.setattr(ngspice, "run_deck", stopping)
    with pytest.raises(SimulationError, match="sdm_agree_retry"):
        agree.transistor_ones(0.25, tmp_path / "run", root)

    def crashing(folder, name, text, minutes):
        raise SimulationError(f"{name}.sp: ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run_deck", crashing)
    with pytest.raises(SimulationError, match="exited"):
        agree.transistor_ones(0.25, tmp_path / "run", root)
