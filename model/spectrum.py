# ==============================================================================
# spectrum.py : coherent sine and its SNDR
# ==============================================================================
"""SNDR of a coherently sampled sine.

The sine falls exactly on bin k of an N-point record, so no window is
needed: signal power is bin k, and noise and distortion are every other bin
but DC.
"""

import numpy as np


def coherent_sine(points, cycles, amplitude, rate):
    """Samples of a sine with a whole number of cycles in the record, and
    its slope in V/s at each sample."""
    n = np.arange(points)
    phase = 2 * np.pi * cycles * n / points
    frequency = cycles * rate / points
    return amplitude * np.sin(phase), amplitude * 2 * np.pi * frequency * np.cos(phase)


def sndr_db(samples, cycles):
    """SNDR in dB of a record holding a sine in bin `cycles`."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 8 or not 0 < cycles < points // 2:
        raise ValueError(f"no sine bin {cycles} in a record of {points} points")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a value that is not a number")

    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("record has no signal or no noise to compare")
    return 10 * np.log10(signal / rest)


def largest_prime_below(limit):
    for candidate in range(int(limit), 1, -1):
        if all(candidate % d for d in range(2, int(candidate ** 0.5) + 1)):
            return candidate
    raise ValueError(f"no prime below {limit}")
