"""The plan's ideal loop, for test inputs."""

import math


def loop_bits(inputs):
    """Bits of a Boser-Wooley loop with weights 1/3, 1/3 and 1/6, 1/9 and delaying integrators.

    Inputs are in full-scale units. Input n reaches the bit of step n + 2.
    """
    y1 = y2 = 0.0
    bits = []
    for x in inputs:
        bit = 1 if y2 > 0 else 0
        feedback = 2 * bit - 1
        y2 = y2 + y1 / 6 - feedback / 9
        y1 = y1 + (x - feedback) / 3
        bits.append(bit)
    return bits


def ideal_loop(amplitude, tone_bin, count):
    """Bits of the loop for a coherent sine of tone_bin cycles in count clocks."""
    return loop_bits(amplitude * math.sin(2 * math.pi * tone_bin * n / count) for n in range(count))
