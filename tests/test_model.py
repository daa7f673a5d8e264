import math
from pathlib import Path

import numpy as np
import pytest

from idealloop import ideal_loop
from reuna import model
from reuna.spectrum import bits_to_levels, sndr_db

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal_params.txt"


def ideal_with(tmp_path, **changes):
    params = model.read_params(IDEAL)
    params.update(changes)
    path = tmp_path / "params.txt"
    model.write_params(params, path)
    return path


# IDEAL LOOP
def test_ideal_model_matches_the_plan_loop(tmp_path):
    tone = 77
    level = 10 ** (-6 / 20)
    bits = model.run_model(IDEAL, model.sine(-6, tone), model.RECORD, seed=1, folder=tmp_path)
    reference = ideal_loop(level, tone, model.RECORD)
    tone_hz = tone * model.CLOCK_HZ / model.RECORD
    found = sndr_db(bits_to_levels(bits), model.CLOCK_HZ, tone_hz, model.BAND_HZ, window="blackmanharris")
    expected = sndr_db(bits_to_levels(reference), model.CLOCK_HZ, tone_hz, model.BAND_HZ, window="blackmanharris")
    assert expected > 80
    assert abs(found - expected) < 0.5


# SIGN AND TRIM
def test_positive_input_gives_more_ones(tmp_path):
    high = model.run_model(IDEAL, 0.25, 1024, seed=1, folder=tmp_path).sum()
    low = model.run_model(IDEAL, -0.25, 1024, seed=1, folder=tmp_path).sum()
    assert abs(high - 768) <= 4
    assert abs(low - 256) <= 4


def test_trim_code_moves_the_cal_count(tmp_path):
    path = ideal_with(tmp_path, **{f"trim_w{k}": 0.75e-3 * 2**k for k in range(6)})
    top = model.run_model(path, 0.3, 4096, seed=1, cal=1, trim=63, folder=tmp_path).sum()
    bottom = model.run_model(path, 0.3, 4096, seed=1, cal=1, trim=0, folder=tmp_path).sum()
    shift = 31.5 * 0.75e-3 / model.FULL_SCALE * 4096 / 2
    assert abs(top - 2048 - shift) <= 3
    assert abs(bottom - 2048 + shift) <= 3


def test_offsets_add_to_the_input(tmp_path):
    path = ideal_with(tmp_path, vos=0.05)
    ones = model.run_model(path, -0.05, 1024, seed=1, folder=tmp_path).sum()
    assert abs(ones - 512) <= 3


# CAPACITORS FROM THE CIRCUIT
def test_capacitor_ratios_follow_sc1_and_sc2():
    caps = model.integrator_capacitors()
    assert caps["cs1"] == pytest.approx(40.8e-6**2 * 1.5e-3)
    assert caps["cf1"] / caps["cs1"] == pytest.approx(3.0)
    assert caps["cs2"] / caps["cf2"] == pytest.approx(1 / 6)
    assert caps["cd2"] / caps["cf2"] == pytest.approx(1 / 9)


def test_open_cd2_collapses_the_loop(tmp_path):
    for name in ("sc1.spice", "sc2.spice"):
        text = (model.ROOT / "spice" / name).read_text()
        if name == "sc2.spice":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("XCD"))
        (tmp_path / name).write_text(text)
    caps = model.integrator_capacitors(tmp_path)
    assert caps["cd2"] == 0.0
    path = ideal_with(tmp_path, cd2=0.0, swing1=1.2, swing2=0.6)
    bits, stats = model.run_model_detail(path, model.sine(-6, 77), model.RECORD, seed=1, folder=tmp_path)
    tone_hz = 77 * model.CLOCK_HZ / model.RECORD
    assert stats["y2_clips"] > 0
    assert sndr_db(bits_to_levels(bits), model.CLOCK_HZ, tone_hz, model.BAND_HZ, window="blackmanharris") < 60


# PARAMETER FILES THAT MUST FAIL
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path / "none.txt", 0.0, 64, seed=1, folder=tmp_path)


def test_model_stops_on_a_missing_name(tmp_path):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("a2 ")]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="a2"):
        model.run_model(path, 0.0, 64, seed=1, folder=tmp_path)


def test_model_stops_on_an_unknown_name(tmp_path):
    path = tmp_path / "extra.txt"
    path.write_text(IDEAL.read_text() + "gain 1000\n")
    with pytest.raises(model.ModelError, match="gain"):
        model.run_model(path, 0.0, 64, seed=1, folder=tmp_path)


def test_model_stops_on_a_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(IDEAL.read_text().replace("a1 1e15", "a1 high"))
    with pytest.raises(model.ModelError):
        model.run_model(path, 0.0, 64, seed=1, folder=tmp_path)


def test_write_params_needs_every_name(tmp_path):
    params = model.read_params(IDEAL)
    del params["vos_comp"]
    with pytest.raises(model.ModelError):
        model.write_params(params, tmp_path / "p.txt")


# NOISE
def test_noise_follows_the_seed(tmp_path):
    path = ideal_with(tmp_path, temp_k=300.0, en1=12e-9, tau1=5e-9, flicker1=8e-6)
    first = model.run_model(path, 0.01, 2048, seed=3, folder=tmp_path)
    again = model.run_model(path, 0.01, 2048, seed=3, folder=tmp_path)
    other = model.run_model(path, 0.01, 2048, seed=4, folder=tmp_path)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# BLOCK FIGURES
def figures(**changes):
    result = {
        "ota1": {"gain_db": 60.0, "slew_v_per_us": 50.0, "tau_ns": 8.0, "swing_v": 1.1, "cap_scale": 1.1,
                 **{f"w{k}_mv": -0.75 * 2**k for k in range(6)}},
        "ota2": {"gain_db": 40.0, "slew_v_per_us": 10.0, "tau_ns": 10.0, "swing_v": 0.6},
        "noise": {"thermal_nv": 12.0, "flicker_uv": 8.0},
        "bootsw": {"ron_max_ohm": 200.0},
        "tg": {"sc2_kohm": 6.0},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        result[block][name] = value
    return result


def test_params_from_figures_known_values():
    params = model.params_from_figures(figures(), 27.0)
    assert params["a1"] == pytest.approx(1000.0)
    assert params["a2"] == pytest.approx(100.0)
    assert params["sr1"] == pytest.approx(50e6)
    assert params["tau2"] == pytest.approx(10e-9)
    assert params["cf1"] / params["cs1"] == pytest.approx(3.0)
    assert params["cs1"] == pytest.approx(1.1 * 2.49696e-12)
    assert params["cs2"] / params["cf2"] == pytest.approx(1 / 6)
    assert params["cd2"] / params["cf2"] == pytest.approx(1 / 9)
    assert params["trim_w5"] == pytest.approx(24e-3)
    assert params["ron2"] == pytest.approx(6000.0)
    assert params["temp_k"] == pytest.approx(300.15)
    assert params["en1"] == pytest.approx(12e-9)
    assert set(params) == set(model.NAMES)


def test_trim_weights_of_both_signs_fail():
    with pytest.raises(model.ModelError):
        model.params_from_figures(figures(ota1__w3_mv=6.0), 27.0)


def test_missing_or_garbled_figure_fails():
    printed = model.parse_figures("gain_db = 70.1\nslew_v_per_us = \ntau_ns = abc\n")
    assert printed == {"gain_db": 70.1}
    with pytest.raises(model.ModelError):
        model.check_figures("ota2", printed, ["gain_db", "tau_ns"])


def test_failed_measure_voids_a_block_run():
    log = "Warning: Dynamic gmin stepping failed\n meas tran t20 when vod=0.1 fall=1 failed!\n"
    assert model.log_errors(log) == [" meas tran t20 when vod=0.1 fall=1 failed!"]
    assert model.log_errors("Error: RHS invalid\n") == ["Error: RHS invalid"]
    assert model.log_errors("Warning: source stepping failed\ngain_db = 70\n") == []


# SPECTRUM
def test_bh_sndr_known_answer():
    count, rate, band = 65536, 5.12e6, 20e3
    rng = np.random.default_rng(7)
    sigma = 0.01
    samples = np.sin(2 * np.pi * 77 * np.arange(count) / count) + sigma * rng.standard_normal(count)
    expected = 10 * math.log10(0.5 / (sigma**2 * 2 * band / rate))
    assert sndr_db(samples, rate, 77 * rate / count, band, window="blackmanharris") == pytest.approx(expected, abs=0.3)


def test_bh_sndr_refuses_bad_records():
    count, rate = 65536, 5.12e6
    samples = np.sin(2 * np.pi * 77 * np.arange(count) / count)
    with pytest.raises(ValueError):
        sndr_db(samples, rate, 77.5 * rate / count, 20e3, window="blackmanharris")
    with pytest.raises(ValueError):
        sndr_db(samples[:512], rate, 1 * rate / 512, 20e3, window="blackmanharris")
    broken = samples.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        sndr_db(broken, rate, 77 * rate / count, 20e3, window="blackmanharris")
