"""Static linearity from a ramp of samples at half steps."""

import numpy as np


def ramp_inputs(count=256, full_scale=0.5):
    """Differential inputs (n + 1/2) FS / count - FS / 2, so that no sample lies on an ideal threshold."""
    return (np.arange(count) + 0.5) * full_scale / count - full_scale / 2


def transition_levels(inputs, codes, bits=6, full_scale=0.5):
    """Transition level of each code k = 1 .. 2^bits - 1 by the code-density count of an even ramp.

    With samples v_n = v_0 + (n + 1/2) s, T_k = v_0 + s * (samples below code k).
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if len(inputs) != len(codes) or len(inputs) < 2 ** bits:
        raise ValueError(f"{len(inputs)} inputs and {len(codes)} codes cannot make a ramp of {2 ** bits} codes")
    step = np.diff(inputs)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("the ramp's inputs are not evenly spaced and rising")
    lsb = full_scale / 2 ** bits
    if inputs[0] > -full_scale / 2 + lsb or inputs[-1] < full_scale / 2 - lsb:
        raise ValueError("the ramp does not span every threshold of the full scale")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise ValueError(f"a code lies outside 0 .. {2 ** bits - 1}")
    spacing = step.mean()
    start = inputs[0] - spacing / 2
    below = np.array([np.count_nonzero(codes < code) for code in range(1, 2 ** bits)])
    return start + spacing * below


def dnl_inl(levels):
    """DNL (codes 1 .. N-2) and INL (codes 1 .. N-1) in LSB, against the line through the end transitions."""
    levels = np.asarray(levels, dtype=float)
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not width > 0:
        raise ValueError("the last transition does not lie above the first, so no LSB can be fitted")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(len(levels))
    return dnl, inl


def worst(values):
    """The largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def missing_codes(codes, bits=6):
    return sorted(set(range(2 ** bits)) - set(int(code) for code in codes))
