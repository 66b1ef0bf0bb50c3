"""Tables written by ngspice's wrdata, and output words sampled from them."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file, by name. wrdata writes a time column before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RecordError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise RecordError(f"{path} has {data.shape[1]} columns, and {len(names)} vectors need {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RecordError(f"{path} has no rising time axis")
    return {"time": time} | {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def sample_words(time, bits, instants, supply):
    """The word on the bits (most significant first) at each instant.

    A bit between 20 % and 80 % of the supply at an instant is not a logic level, so it raises.
    """
    time = np.asarray(time)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("an instant lies outside the record")
    words = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = np.interp(instants, time, np.asarray(bit)) / supply
        unsure = (level > 0.2) & (level < 0.8)
        if unsure.any():
            where = instants[unsure.argmax()]
            raise RecordError(f"a bit sits at {level[unsure.argmax()]:.2f} of the supply at {where * 1e9:.3f} ns")
        words = 2 * words + (level >= 0.5)
    return words


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
