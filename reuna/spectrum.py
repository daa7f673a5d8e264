"""SNDR of a single-bit stream in a band, with a Hann or a Blackman-Harris window."""

import numpy as np
from scipy.signal import windows


def bits_to_levels(bits):
    """Bits 0 and 1 as the feedback levels -1 and +1."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return 2.0 * bits - 1.0


# Half-width of each window's main lobe in bins: the signal is the tone's lobe, and the
# noise starts past the DC lobe.
LOBE = {"hann": 1, "blackmanharris": 4}
# Fewest samples for each window: the four-term window needs long records.
FEWEST = {"hann": 64, "blackmanharris": 1024}


def power_spectrum(samples, window="hann"):
    """Power in each bin of a windowed record, from DC up."""
    samples = np.asarray(samples, dtype=float)
    taper = windows.get_window(window, len(samples), fftbins=True)
    return np.abs(np.fft.rfft(samples * taper)) ** 2


def sndr_db(samples, sample_rate, tone_hz, band_hz, window="hann"):
    """SNDR in dB of a coherent tone in 0..band_hz.

    The signal is the tone's main lobe (three bins with the Hann window, nine with the
    four-term Blackman-Harris one). Noise and distortion are every other bin in the band
    past the DC lobe, scaled up for the bins left out.
    """
    if window not in LOBE:
        raise ValueError(f"window {window} is not one of {sorted(LOBE)}")
    lobe = LOBE[window]
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < FEWEST[window]:
        raise ValueError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    tone_bin = tone_hz * count / sample_rate
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise ValueError(f"the tone lies at bin {tone_bin:.4f}, not on a bin")
    tone_bin = int(round(tone_bin))
    band_bin = int(np.floor(band_hz * count / sample_rate))
    if not 2 * lobe + 1 <= tone_bin <= band_bin - lobe - 1:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_bin} bins")

    spectrum = power_spectrum(samples, window)
    signal_bins = list(range(tone_bin - lobe, tone_bin + lobe + 1))
    noise_bins = [k for k in range(lobe + 1, band_bin + 1) if k not in signal_bins]
    signal = spectrum[signal_bins].sum()
    noise = spectrum[noise_bins].sum() * (band_bin - lobe) / len(noise_bins)
    if noise <= 0:
        raise ValueError("no noise in the band: the stream is not a modulator's")
    return 10 * np.log10(signal / noise)
