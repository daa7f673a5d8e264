import numpy as np
import pytest

from idealloop import ideal_loop
from reuna.spectrum import bits_to_levels, sndr_db

RATE = 5.12e6
COUNT = 65536
BAND = 20e3


def tone_with_noise(amplitude, sigma, tone_bin, seed=7):
    index = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0.0, sigma, COUNT)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / COUNT + 0.3) + noise


def expected_db(amplitude, sigma):
    band_bins = int(BAND * COUNT / RATE)
    return 10 * np.log10(amplitude**2 * COUNT / (4 * sigma**2 * band_bins))


@pytest.mark.parametrize("sigma", [1e-3, 2e-3, 1e-2])
def test_known_sndr(sigma):
    tone_bin = 77
    samples = tone_with_noise(0.5, sigma, tone_bin)
    measured = sndr_db(samples, RATE, tone_bin * RATE / COUNT, BAND)
    assert measured == pytest.approx(expected_db(0.5, sigma), abs=0.5)


def test_distortion_counts_as_noise():
    tone_bin = 51
    index = np.arange(COUNT)
    clean = 0.5 * np.sin(2 * np.pi * tone_bin * index / COUNT)
    third = 0.5e-3 * np.sin(2 * np.pi * 3 * tone_bin * index / COUNT)
    measured = sndr_db(clean + third, RATE, tone_bin * RATE / COUNT, BAND)
    assert measured == pytest.approx(60.0, abs=0.2)


def test_tone_off_bin_fails():
    samples = tone_with_noise(0.5, 1e-3, 77)
    with pytest.raises(ValueError, match="not on a bin"):
        sndr_db(samples, RATE, 77.5 * RATE / COUNT, BAND)


def test_tone_out_of_band_fails():
    samples = tone_with_noise(0.5, 1e-3, 400)
    with pytest.raises(ValueError, match="band"):
        sndr_db(samples, RATE, 400 * RATE / COUNT, BAND)


def test_short_record_fails():
    with pytest.raises(ValueError, match="too few"):
        sndr_db(np.ones(32), RATE, RATE / 8, BAND)


def test_levels():
    assert list(bits_to_levels([1, 0, 1])) == [1.0, -1.0, 1.0]
    with pytest.raises(ValueError):
        bits_to_levels([1, 2])


def test_ideal_loop_at_minus_six_dbfs():
    # The plan quotes 83.5 to 85 dB for the ideal loop over tones at -6 dBFS
    bits = np.array(ideal_loop(0.5, 5, 4096))
    measured = sndr_db(bits_to_levels(bits), RATE, 5 * RATE / 4096, BAND)
    assert 78 < measured < 95


def test_ideal_loop_follows_a_dc_input():
    count = 4096
    bits = np.array(ideal_loop(0.0, 5, count))
    assert abs(bits.sum() - count / 2) < 8
