"""Codes of inputs on and beside the thresholds of bits 1 and 2, against the rule for a tied decision."""

import numpy as np

from measure.conversion import ideal_codes
from measure.records import RecordError, read_table, sample_words

FULL_SCALE = 0.5
BITS = 6
PERIOD = 4e-9
FIRST_EDGE = 1e-9
LATENCY = 4
SETTLE_CHECK = 3
TIE_WIDTH = 5e-6
TIE_THRESHOLDS = (-0.125, -0.0078125, 0.0, 0.125)
NAMES = ["dif", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]


def allowed_codes(value, full_scale=FULL_SCALE, bits=BITS, width=TIE_WIDTH, thresholds=TIE_THRESHOLDS):
    """The codes that a sample may take.

    A sample within width of a listed threshold (bit 1, bit 2, and the bit-6 threshold at -1 LSB that the
    bench also visits) may take either code beside it. Every other sample must take its ideal code.
    """
    if not np.isfinite(value):
        raise ValueError(f"input {value} is not a number")
    codes = {int(ideal_codes([value], full_scale, bits)[0])}
    for threshold in thresholds:
        if abs(value - threshold) <= width * (1 + 1e-6):
            upper = int(ideal_codes([threshold], full_scale, bits)[0])
            codes |= {upper - 1, upper}
    return codes


def tie_failures(inputs, codes, **rule):
    """How many samples took a code outside their allowed set."""
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes)
    if inputs.shape != codes.shape or not len(inputs):
        raise ValueError(f"{inputs.shape} inputs against {codes.shape} codes")
    return sum(int(code) not in allowed_codes(value, **rule) for value, code in zip(inputs, codes))


def read_samples(path, supply, first, count, settle=SETTLE_CHECK):
    """Inputs and codes of samples first .. first+count-1 from a record of the input and DOUT.

    Sample k is taken at the CLK edge FIRST_EDGE + k PERIOD and its code is read mid-cycle LATENCY cycles
    later. The settle samples just before the first must show their ideal codes, because ties can only be
    judged on a converter that has woken up and converts ordinary inputs right.
    """
    table = read_table(path, NAMES)
    edges = FIRST_EDGE + PERIOD * np.arange(first - settle, first + count)
    words = sample_words(table["time"], [table[name] for name in NAMES[1:]], edges + LATENCY * PERIOD + PERIOD / 2, supply)
    inputs = np.interp(edges, table["time"], table["dif"])
    early = ideal_codes(inputs[:settle], FULL_SCALE, BITS)
    if np.any(words[:settle] != early):
        found, ideal = [int(word) for word in words[:settle]], [int(code) for code in early]
        raise RecordError(f"the samples before the ties read {found}, not {ideal}, so the ties cannot be judged")
    return inputs[settle:], words[settle:]
