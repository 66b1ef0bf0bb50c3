"""Wake-up timing: when the output words settle after power-down is released."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.records import read_table, sample_words

PERIOD = 4e-9
FIRST_EDGE = 1e-9


def settle_time(instants, words, release, tolerance=1, tail=10):
    """Time from release to the first word within tolerance of the settled word, staying so to the end.

    The settled word is the most frequent of the last `tail` words, which must all lie within tolerance of it.
    """
    instants, words = np.asarray(instants, dtype=float), np.asarray(words)
    if len(words) < tail + 1 or len(instants) != len(words):
        raise ValueError(f"{len(words)} words are too few to find a settled code")
    last = words[-tail:]
    values, counts = np.unique(last, return_counts=True)
    settled = int(values[np.argmax(counts)])
    if np.any(np.abs(last - settled) > tolerance):
        raise ValueError(f"the last {tail} words ({[int(word) for word in last]}) have not settled")
    close = np.abs(words - settled) <= tolerance
    first = len(close) - int(np.argmin(close[::-1])) if not close.all() else 0
    return instants[first] - release, settled


def ready_time(time, ready, release, supply):
    """Time from release to READY rising through half the supply, or None if it never does."""
    above = np.flatnonzero((np.asarray(ready) > supply / 2) & (np.asarray(time) > release))
    return None if not len(above) else float(time[above[0]]) - release


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDDD"])
    release = 2e-9 + float(os.environ.get("SIGNOFF_PD_PHASE", "0")) * 1e-9
    names = ["dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "ready"]
    table = read_table(folder / "wake.txt", names)
    count = int((table["time"][-1] - FIRST_EDGE) / PERIOD) - 1
    instants = FIRST_EDGE + PERIOD * np.arange(count) + PERIOD / 2
    words = sample_words(table["time"], [table[name] for name in names[:6]], instants, supply)
    delay, settled = settle_time(instants, words, release)
    print(f"code_settled_ns = {delay * 1e9:.2f}")
    print(f"settled_code = {settled}")
    ready = ready_time(table["time"], table["ready"], release, supply)
    if ready is None:
        print("READY never rose, so the first ready code cannot be measured", file=sys.stderr)
        return
    first = int(np.searchsorted(instants, release + ready))
    if first >= len(words):
        raise ValueError("READY rose after the last word of the record")
    print(f"first_code_ns = {(instants[first] - release) * 1e9:.2f}")
    print(f"first_code_error_lsb = {abs(int(words[first]) - settled)}")


if __name__ == "__main__":
    main()
