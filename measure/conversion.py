"""Code error against the ideal quantizer, with latency and an aperture delay."""

import numpy as np


def ideal_codes(inputs, full_scale=0.5, bits=6):
    """Offset-binary codes of an ideal quantizer: code k covers [k, k + 1) LSB above -FS/2."""
    lsb = full_scale / 2 ** bits
    return np.clip(np.floor((np.asarray(inputs, dtype=float) + full_scale / 2) / lsb), 0, 2 ** bits - 1).astype(int)


def align(words, latency, count):
    """The words that belong to samples 0 .. count-1, when sample n appears latency words later."""
    words = np.asarray(words)
    if latency < 0 or len(words) < latency + count:
        raise ValueError(f"{len(words)} words hold no {count} samples after a latency of {latency}")
    return words[latency:latency + count]


def code_error(codes, expected):
    """The largest |code - expected| in LSB."""
    codes, expected = np.asarray(codes), np.asarray(expected)
    if codes.shape != expected.shape or not len(codes):
        raise ValueError(f"{codes.shape} codes against {expected.shape} expected")
    return int(np.max(np.abs(codes - expected)))


def sine(times, amplitude, frequency, phase=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * np.asarray(times) + phase)


def fit_aperture(times, codes, amplitude, frequency, phase=0.0, offset=0.0, full_scale=0.5, bits=6,
                 low=0.0, high=0.5e-9, steps=501):
    """The delay after each nominal instant at which the ideal quantizer best matches the codes.

    A fixed grid of delays is tried (a count, not a tolerance). The best has the smallest largest code
    error and, among those, the smallest squared distance of each code's centre from the input in LSB.
    Returns (delay, largest code error at that delay).
    """
    times, codes = np.asarray(times, dtype=float), np.asarray(codes)
    if len(times) != len(codes) or not len(times):
        raise ValueError(f"{len(times)} instants against {len(codes)} codes")
    lsb = full_scale / 2 ** bits
    best = None
    for delay in np.linspace(low, high, steps):
        inputs = sine(times + delay, amplitude, frequency, phase, offset)
        error = code_error(codes, ideal_codes(inputs, full_scale, bits))
        centre = (codes + 0.5) * lsb - full_scale / 2
        spread = float(np.sum(((centre - np.clip(inputs, -full_scale / 2, full_scale / 2)) / lsb) ** 2))
        if best is None or (error, spread) < best[1:]:
            best = (delay, error, spread)
    return best[0], best[1]
