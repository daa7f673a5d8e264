"""SNDR of a single-bit stream in a band."""

import numpy as np
from scipy.signal import windows


def bits_to_levels(bits):
    """Bits 0 and 1 as the feedback levels -1 and +1."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return 2.0 * bits - 1.0


def power_spectrum(samples):
    """Power in each bin of a Hann-windowed record, from DC up."""
    samples = np.asarray(samples, dtype=float)
    window = windows.hann(len(samples), sym=False)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(samples, sample_rate, tone_hz, band_hz):
    """SNDR in dB of a coherent tone in 0..band_hz, with a Hann window.

    The signal is the tone's main lobe (three bins). Noise and distortion are every other
    bin in the band past the DC lobe, scaled up for the bins left out.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64:
        raise ValueError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    tone_bin = tone_hz * count / sample_rate
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise ValueError(f"the tone lies at bin {tone_bin:.4f}, not on a bin")
    tone_bin = int(round(tone_bin))
    band_bin = int(np.floor(band_hz * count / sample_rate))
    if not 3 <= tone_bin <= band_bin - 2:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_bin} bins")

    spectrum = power_spectrum(samples)
    signal_bins = [tone_bin - 1, tone_bin, tone_bin + 1]
    noise_bins = [k for k in range(2, band_bin + 1) if k not in signal_bins]
    signal = spectrum[signal_bins].sum()
    noise = spectrum[noise_bins].sum() * (band_bin - 1) / len(noise_bins)
    if noise <= 0:
        raise ValueError("no noise in the band: the stream is not a modulator's")
    return 10 * np.log10(signal / noise)
