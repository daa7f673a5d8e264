import math

import numpy as np
import pytest

from idealloop import loop_bits
from reuna import decim

SETS = decim.read_table()


def words_of_pattern(pattern, count=40960):
    bits = np.resize(np.array(pattern), count)
    return decim.filter_bits(bits, SETS)


# INTEGER REFERENCE
def test_three_quarters_ones_give_half_scale():
    words = words_of_pattern([1, 1, 1, 0])
    assert np.all(words[-40:] == 16384)


def test_one_quarter_ones_give_minus_half_scale():
    words = words_of_pattern([1, 0, 0, 0])
    assert np.all(words[-40:] == -16384)


def test_all_ones_saturate():
    assert np.all(words_of_pattern([1])[-40:] == 32767)
    assert np.all(words_of_pattern([0])[-40:] == -32768)


def test_sine_keeps_its_level():
    count = 65536
    tone_bin = 77
    amplitude = 0.5  # -6 dBFS
    bits = loop_bits(amplitude * math.sin(2 * math.pi * tone_bin * n / count) for n in range(2 * count))
    words = decim.filter_bits(bits, SETS)[-(count // decim.FRAME):].astype(float)
    peak = 2 * np.abs(np.fft.rfft(words)[tone_bin]) / len(words)
    assert peak == pytest.approx(amplitude * 32768, rel=2e-3)


def test_strobes_follow_each_reset():
    rows = [(0, 0)] * 2 + [(1, 1)] * 600 + [(0, 0)] * 2 + [(1, 0)] * 300
    edges = [edge for edge, _ in decim.expected_strobes(rows, SETS)]
    assert edges == [259, 387, 515, 861]


# COEFFICIENT FILES
def test_package_holds_the_table():
    package = decim.read_package()
    for name in decim.SETS:
        assert np.array_equal(package[name], SETS[name])
    assert package["cic_order"] == SETS["cic_order"]


def package_lines():
    """Lines of the package and the index of the last tap, which belongs to the second half-band."""
    lines = decim.PACKAGE.read_text().splitlines()
    return lines, max(index for index, line in enumerate(lines) if "'sd" in line)


def test_garbled_package_fails(tmp_path):
    lines, last = package_lines()
    lines[last] = lines[last].replace("'sd", "'h")
    path = tmp_path / "decim_coefficients.sv"
    path.write_text("\n".join(lines))
    with pytest.raises(decim.DecimError, match="cannot read the tap"):
        decim.read_package(path)


def test_package_with_a_tap_missing_fails(tmp_path):
    lines, last = package_lines()
    del lines[last]
    path = tmp_path / "decim_coefficients.sv"
    path.write_text("\n".join(lines))
    with pytest.raises(decim.DecimError, match="halfband2 holds"):
        decim.read_package(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("cic_order 0 6\nshift 0 20\nequalizer 0 12 extra\n")
    with pytest.raises(decim.DecimError):
        decim.read_table(path)


def test_table_without_a_set_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("cic_order 0 6\nshift 0 20\nequalizer 0 1048576\nhalfband1 0 262144\n")
    with pytest.raises(decim.DecimError, match="halfband2"):
        decim.read_table(path)


# FREQUENCY RESPONSE
def cic_db(frequency, order=6):
    ratio = math.sin(math.pi * frequency * 32 / 5.12e6) / (32 * math.sin(math.pi * frequency / 5.12e6))
    return -order * 20 * math.log10(ratio)


def test_response_of_the_bare_cic():
    # The equalizer passes samples unchanged and each half-band halves them, so only the CIC shapes
    # the chain.
    sets = {"cic_order": 6, "shift": 20, "equalizer": np.array([0, 0, 1 << 20]),
            "halfband1": np.zeros(6, dtype=np.int64), "halfband2": np.zeros(116, dtype=np.int64)}
    figures = decim.response_figures(sets)
    assert figures["ripple_db"] == pytest.approx(cic_db(20e3), abs=1e-4)
    assert figures["ripple_1952_db"] == pytest.approx(cic_db(19.52e3), abs=1e-3)
    assert figures["stop_db"] == pytest.approx(cic_db(20.48e3), abs=2e-3)


def test_halfband_is_half_at_its_quarter_rate():
    sets = dict(SETS, equalizer=np.array([0, 0, 1 << 20]), halfband1=np.zeros(6, dtype=np.int64))
    figures = decim.response_figures(sets)
    # the second half-band alone takes 20 kHz down by 6 dB, the CIC adds its droop
    assert figures["ripple_db"] == pytest.approx(20 * math.log10(2) + cic_db(20e3), abs=0.01)


# BIT FILES AND WORD SPECTRA
def test_bit_file_as_lines_or_string(tmp_path):
    lines = tmp_path / "lines.txt"
    lines.write_text("0\n1\n1\n0\n")
    string = tmp_path / "string.txt"
    string.write_text("0110\n")
    assert list(decim.read_bits(lines)) == [0, 1, 1, 0]
    assert list(decim.read_bits(string)) == [0, 1, 1, 0]


def test_garbled_bit_file_fails():
    with pytest.raises(decim.DecimError, match="other than 0 and 1"):
        decim.read_bits("tests/cases/decim_bits_garbled.txt")


def test_missing_bit_file_fails(tmp_path, capsys):
    assert decim.main(["words", str(tmp_path / "none.txt"), "--tone", "6250"]) == 1
    assert "no such bit file" in capsys.readouterr().err


def test_short_record_without_loop_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("01" * 2048)
    assert decim.main(["words", str(path), "--tone", "6250"]) == 1


def test_periodic_sndr_of_two_tones():
    index = np.arange(32)
    samples = 16384 * np.sin(2 * np.pi * 5 * index / 32 + 0.4) + 16.384 * np.sin(2 * np.pi * 11 * index / 32)
    assert decim.periodic_sndr_db(samples, 40e3, 6250, 20e3) == pytest.approx(60.0, abs=1e-6)


def test_periodic_sndr_off_bin_fails():
    with pytest.raises(decim.DecimError, match="not on a bin"):
        decim.periodic_sndr_db(np.ones(32), 40e3, 6000, 20e3)


def test_looped_record_gives_its_words(tmp_path, capsys):
    # 5 periods of 6.25 kHz in 4096 clocks, as the transistor sine record holds
    bits = loop_bits(0.5 * math.sin(2 * math.pi * 5 * n / 4096) for n in range(4096))
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    assert decim.main(["words", str(path), "--tone", "6250", "--periodic"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["words"] == "32"
    assert 70 < float(figures["words_sndr_db"]) < 95
