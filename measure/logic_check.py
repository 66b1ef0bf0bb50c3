"""Bit logic check: DAC selects and output words against a comparator pattern."""

import csv
import os
import random
import sys
from pathlib import Path

import numpy as np

BITS = 6
LATENCY_NS = 16.0
TAPS_ON_TIME = 5
TAP_LATE = 5
TAP_LAST_LATE = 6
SEED = 1
SAMPLES = 10
FIRST_SAMPLE_NS = 10.0
PERIOD_NS = 4.0
EDGE_NS = 0.05
LATE_SAMPLE = 5
LATE_BIT = 1
LAST_ON_TIME_SAMPLE = 3
LAST_LATE_SAMPLE = 7

ROOT = Path(__file__).resolve().parent.parent
PATTERN = ROOT / "tests" / "cases" / "bitlogic_pattern.csv"
STIMULUS = ROOT / "tests" / "cases" / "bitlogic_stimulus.spice"
WAVES = "bitlogic.dat"


def dout_name(bit):
    return f"dout{BITS - bit}"


# pattern

def make_pattern(seed=SEED, samples=SAMPLES):
    rng = random.Random(seed)
    rows = []
    for n in range(samples):
        for k in range(1, BITS + 1):
            bit = rng.randint(0, 1)
            tap = rng.randrange(TAPS_ON_TIME)
            if (n, k) == (LATE_SAMPLE, LATE_BIT):
                bit, tap = 1, TAP_LATE
            if (n, k) == (LAST_ON_TIME_SAMPLE, BITS):
                bit, tap = 1, TAP_LATE
            if (n, k) == (LAST_LATE_SAMPLE, BITS):
                bit, tap = 1, TAP_LAST_LATE
            rows.append((n, k, bit, tap))
    return rows


def write_pattern(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "comparator", "bit", "tap"])
        writer.writerows(rows)


def read_pattern(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["sample", "comparator", "bit", "tap"]:
            raise ValueError(f"{path}: unexpected header {header}")
        rows = []
        for line in reader:
            if len(line) != 4:
                raise ValueError(f"{path}: bad row {line}")
            n, k, bit, tap = (int(field) for field in line)
            if not (1 <= k <= BITS and bit in (0, 1) and 0 <= tap <= max_tap(k) and n >= 0):
                raise ValueError(f"{path}: value out of range in {line}")
            rows.append((n, k, bit, tap))
    samples = 1 + max((row[0] for row in rows), default=-1)
    if samples == 0 or len(rows) != samples * BITS or len({row[:2] for row in rows}) != len(rows):
        raise ValueError(f"{path}: pattern is not {BITS} comparators by whole samples")
    return rows


def max_tap(comparator):
    return TAP_LAST_LATE if comparator == BITS else TAP_LATE


def is_late(comparator, tap):
    """Tap 5 misses the deadline of bits 1 to 5 but not the later one of bit 6."""
    return tap == max_tap(comparator)


def expected_words(rows):
    """Bits that the logic must use and report: a late decision reads as 0."""
    samples = 1 + max(row[0] for row in rows)
    words = [[0] * BITS for _ in range(samples)]
    for n, k, bit, tap in rows:
        words[n][k - 1] = 0 if is_late(k, tap) else bit
    return words


def stimulus_lines(rows):
    """PWL controls of the comparator models: bit and delay tap of each decision.

    A value changes in the middle of the phase before its compare phase, while
    that comparator is in reset, so the model output never glitches.
    """
    lines = []
    for k in range(1, BITS + 1):
        bit_points, tap_points = [(0.0, 0)], [(0.0, 0)]
        for n, kk, bit, tap in sorted(rows):
            if kk != k:
                continue
            change = FIRST_SAMPLE_NS + PERIOD_NS * n + PERIOD_NS / 2 * k - 1.0
            for points, value in ((bit_points, bit), (tap_points, tap)):
                points.append((change, points[-1][1]))
                points.append((change + EDGE_NS, value))
        for name, points in ((f"bit{k}", bit_points), (f"tap{k}", tap_points)):
            text = " ".join(f"{t:g}n {v}" for t, v in points)
            lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


def write_cases(seed=SEED, samples=SAMPLES):
    rows = make_pattern(seed, samples)
    write_pattern(rows, PATTERN)
    STIMULUS.write_text("\n".join(stimulus_lines(rows)) + "\n")


# waveforms

def read_waves(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header with a time column")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two time points")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} does not match {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    waves = {name.lower().replace("v(", "").replace(")", ""): data[:, i] for i, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9
    return waves


def crossings(time, values, threshold, rising):
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level(waves, name, t, threshold):
    if name not in waves:
        raise ValueError(f"waveform {name} missing")
    return int(np.interp(t, waves["time"], waves[name]) > threshold)


def check(waves, words):
    """Count wrong select and output bits; returns (errors, checks).

    Each stage is checked three times per sample. Just after its reset opens
    the late pair must be off, because its bit is not final yet, and the
    earlier selects must already carry their bits, because they may change
    only while N is held at VCMC. At mid-hold the earlier selects must still
    carry them, and at the compare edge every select must. The late pair is
    not checked at mid-hold, because at ss its enable comes about 1.2 ns into
    a hold phase of 2.2 ns.
    """
    for name in ("time", "vddd", "ra", "rb", "ca", "cb", "cko"):
        if name not in waves:
            raise ValueError(f"waveform {name} missing")
    time = waves["time"]
    half = float(np.median(waves["vddd"])) / 2
    if not 0.4 < half < 0.8:
        raise ValueError(f"supply {2 * half} V is not a logic supply")

    def edges(name, rising):
        return crossings(time, waves[name], half, rising)

    reset_open = {1: edges("ra", False), 0: edges("rb", False)}
    reset_close = {1: edges("ra", True), 0: edges("rb", True)}
    compare = {1: edges("ca", True), 0: edges("cb", True)}
    cko_rise = edges("cko", True)

    # sample 0 is the first odd hold after the clock starts
    ra_fall, ra_rise = reset_open[1], reset_close[1]
    first = ra_fall[ra_fall > ra_rise[0]] if len(ra_rise) else ra_fall[:0]
    if len(first) == 0:
        raise ValueError("the clock generator never started")
    start = first[0]
    if abs(start - FIRST_SAMPLE_NS) > 1.5:
        raise ValueError(f"sample 0 held at {start:.2f} ns, expected near {FIRST_SAMPLE_NS} ns")

    errors = checks = 0

    def expect(name, t, value):
        nonlocal errors, checks
        errors += level(waves, name, t, half) != value
        checks += 1

    for n, word in enumerate(words):
        for m in range(2, BITS + 1):
            begin = start + PERIOD_NS * n + PERIOD_NS / 2 * (m - 1)
            opened = reset_open[m % 2][np.abs(reset_open[m % 2] - begin) < 1.0]
            if len(opened) != 1:
                raise ValueError(f"no hold phase of stage {m} for sample {n}")
            closed = reset_close[m % 2][reset_close[m % 2] > opened[0]]
            fired = compare[m % 2][(compare[m % 2] > opened[0]) & (compare[m % 2] < opened[0] + 3.0)]
            if len(closed) == 0 or len(fired) == 0 or fired[0] > closed[0]:
                raise ValueError(f"hold phase of stage {m} for sample {n} has no compare edge")

            expect(f"s{m}{m - 1}h", opened[0] + 0.1, 0)
            expect(f"s{m}{m - 1}l", opened[0] + 0.1, 0)
            middle = (opened[0] + closed[0]) / 2
            for t in (opened[0] + 0.1, middle):
                for j in range(1, m - 1):
                    expect(f"s{m}{j}h", t, word[j - 1])
                    expect(f"s{m}{j}l", t, 1 - word[j - 1])
            for j in range(1, m):
                expect(f"s{m}{j}h", fired[0], word[j - 1])
                expect(f"s{m}{j}l", fired[0], 1 - word[j - 1])

        capture = start + PERIOD_NS * n + LATENCY_NS
        edge = cko_rise[np.abs(cko_rise - capture) < 1.0]
        if len(edge) != 1:
            raise ValueError(f"no output clock edge for sample {n}")
        for bit in range(1, BITS + 1):
            expect(dout_name(bit), edge[0] + PERIOD_NS / 2, word[bit - 1])
    return errors, checks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--write-cases"]:
        write_cases()
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    words = expected_words(read_pattern(PATTERN))
    errors, checks = check(read_waves(folder / WAVES), words)
    if checks == 0:
        raise ValueError("nothing was checked")
    print(f"checked {checks} select and output bits of {len(words)} samples")
    print(f"logic_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
