"""Ones in each window of a sine record against the window's mean input."""

import numpy as np


def sine_input(instants, amplitude, tone_hz, start):
    """Input in full-scale units: zero before start, then amplitude * sin from phase 0."""
    instants = np.asarray(instants, dtype=float)
    phase = 2 * np.pi * tone_hz * (instants - start)
    return np.where(instants >= start, amplitude * np.sin(phase), 0.0)


def ideal_ones(inputs):
    """Ones that a single-bit loop gives over a window of inputs in full-scale units."""
    inputs = np.asarray(inputs, dtype=float)
    if np.any(np.abs(inputs) > 1):
        raise ValueError("an input lies beyond full scale")
    return len(inputs) * (1 + inputs.mean()) / 2


def window_errors(bits, counts, inputs):
    """Ones minus the ideal count, window by window; bits and inputs are aligned clock by clock."""
    bits = np.asarray(bits)
    inputs = np.asarray(inputs, dtype=float)
    if len(bits) != sum(counts) or len(inputs) != len(bits):
        raise ValueError("bits, inputs and window counts disagree in length")
    errors = []
    first = 0
    for count in counts:
        window = slice(first, first + count)
        errors.append(float(bits[window].sum()) - ideal_ones(inputs[window]))
        first += count
    return errors


def worst(errors):
    """The error of largest magnitude, with its sign; the earlier window on a tie."""
    if not errors:
        raise ValueError("no window")
    return max(errors, key=abs)
