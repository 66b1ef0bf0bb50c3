import numpy as np
import pytest

from measure import logic_check as lc

VDD = 1.2
GAP = 0.15
LEAD = 0.03
INSERTION = 0.35
STEP = 0.02


def square(time, rise, fall):
    """High from each rise to the next fall, period 4 ns, edges given mod 4."""
    phase = np.mod(time - rise, lc.PERIOD_NS)
    return (phase < np.mod(fall - rise, lc.PERIOD_NS)).astype(float)


def ideal_waves(words, flip=None, shift=0.0, late_on=1.2, early_change=-0.5):
    """Waveforms of a correct design with the planned timing.

    Earlier selects change early_change after the hold starts, while their
    stage resets; the late pair is on from late_on after the hold starts
    until the stage's reset closes after its compare edge.
    """
    time = np.arange(0.0, 90.0, STEP)
    rise = lc.FIRST_SAMPLE_NS + INSERTION
    fall = rise + 2.0
    running = time > rise - 2.0
    waves = {
        "time": time,
        "vddd": np.full_like(time, VDD),
        "ra": np.where(running, square(time, fall + GAP, rise), 0.0),
        "rb": np.where(running, square(time, rise + GAP, fall), 1.0),
        "ca": np.where(running, square(time, fall + LEAD, fall + 0.9), 0.0),
        "cb": np.where(running, square(time, rise + LEAD, rise + 1.5), 0.0),
        "cko": np.where(running, square(time, rise, fall), 1.0),
    }
    for m in range(2, lc.BITS + 1):
        for j in range(1, m):
            high = np.zeros_like(time)
            low = np.zeros_like(time)
            for n, word in enumerate(words):
                hold = rise + lc.PERIOD_NS * n + 2.0 * (m - 1) + shift
                if j == m - 1:
                    span = (time >= hold + late_on) & (time < hold + 2.0 + GAP + 0.05)
                else:
                    span = (time >= hold + early_change) & (time < hold + 4.0 + early_change)
                high[span] = word[j - 1]
                low[span] = 1 - word[j - 1]
            waves[f"s{m}{j}h"] = high
            waves[f"s{m}{j}l"] = low
    for bit in range(1, lc.BITS + 1):
        out = np.zeros_like(time)
        for n, word in enumerate(words):
            begin = rise + lc.PERIOD_NS * n + lc.LATENCY_NS + 0.1
            out[(time >= begin) & (time < begin + lc.PERIOD_NS)] = word[bit - 1]
        waves[lc.dout_name(bit)] = out
    if flip:
        waves[flip] = 1.0 - waves[flip]
    for name in waves:
        if name not in ("time", "vddd"):
            waves[name] = waves[name] * VDD
    return waves


def words_of(seed=3, samples=12):
    return lc.expected_words(lc.make_pattern(seed, samples))


def test_correct_design_has_no_errors():
    words = words_of()
    errors, checks = lc.check(ideal_waves(words), words)
    assert errors == 0
    assert checks == len(words) * (10 + 20 + 20 + 30 + 6)


def test_swapped_output_bits_are_caught():
    words = words_of()
    waves = ideal_waves(words)
    waves["dout5"], waves["dout4"] = waves["dout4"], waves["dout5"]
    errors, _ = lc.check(waves, words)
    differing = sum(word[0] != word[1] for word in words)
    assert differing > 0
    assert errors == 2 * differing


def test_swapped_select_pair_is_caught():
    words = words_of()
    waves = ideal_waves(words)
    waves["s63h"], waves["s63l"] = waves["s63l"], waves["s63h"]
    errors, _ = lc.check(waves, words)
    # checked as the reset opens, at mid-hold and at the compare edge
    assert errors == 6 * len(words)


def test_one_wrong_bit_counts_once_per_check():
    words = words_of()
    wrong = [list(word) for word in words]
    wrong[4][2] ^= 1
    errors, _ = lc.check(ideal_waves(wrong), words)
    # bit 3 is the late bit of stage 4, checked at its compare edge, and an
    # earlier bit of stages 5 and 6, checked three times each
    assert errors == 2 + 2 * 6 + 1


def test_selects_a_phase_late_are_caught():
    words = words_of()
    errors, _ = lc.check(ideal_waves(words, shift=2.0), words)
    assert errors > 0


def test_late_pair_on_before_its_bit_is_final_is_caught():
    words = words_of()
    errors, _ = lc.check(ideal_waves(words, late_on=0.0), words)
    # one of the pair is on just after every reset opens
    assert errors == 5 * len(words)


def test_late_pair_after_the_compare_edge_is_caught():
    words = words_of()
    errors, _ = lc.check(ideal_waves(words, late_on=2.2), words)
    # one of the pair is wrong at every stage's compare edge
    assert errors == 5 * len(words)


def test_earlier_selects_changing_after_the_reset_opens_are_caught():
    words = words_of()
    errors, _ = lc.check(ideal_waves(words, early_change=0.3), words)
    # only the check just after the reset opens sees the previous sample;
    # before sample 0 both selects of each of the ten earlier pairs are off
    expected = 10
    for n in range(1, len(words)):
        for m in range(3, lc.BITS + 1):
            expected += 2 * sum(words[n][j] != words[n - 1][j] for j in range(m - 2))
    assert expected > 0
    assert errors == expected


def test_late_decision_reads_as_zero():
    rows = lc.make_pattern()
    slow = [row for row in rows if row[3] >= lc.TAP_LATE]
    assert slow == [(lc.LAST_ON_TIME_SAMPLE, lc.BITS, 1, lc.TAP_LATE),
                    (lc.LATE_SAMPLE, lc.LATE_BIT, 1, lc.TAP_LATE),
                    (lc.LAST_LATE_SAMPLE, lc.BITS, 1, lc.TAP_LAST_LATE)]
    words = lc.expected_words(rows)
    assert words[lc.LATE_SAMPLE][lc.LATE_BIT - 1] == 0
    assert words[lc.LAST_LATE_SAMPLE][lc.BITS - 1] == 0


def test_bit6_takes_a_decision_that_bits_1_to_5_would_miss():
    rows = lc.make_pattern()
    words = lc.expected_words(rows)
    assert words[lc.LAST_ON_TIME_SAMPLE][lc.BITS - 1] == 1
    assert lc.is_late(1, lc.TAP_LATE) and not lc.is_late(lc.BITS, lc.TAP_LATE)
    assert lc.is_late(lc.BITS, lc.TAP_LAST_LATE)


def test_pattern_round_trip_and_committed_cases(tmp_path):
    rows = lc.make_pattern()
    path = tmp_path / "pattern.csv"
    lc.write_pattern(rows, path)
    assert lc.read_pattern(path) == rows
    assert lc.read_pattern(lc.PATTERN) == rows
    assert lc.STIMULUS.read_text() == "\n".join(lc.stimulus_lines(rows)) + "\n"


def test_stimulus_changes_while_the_comparator_resets():
    rows = lc.make_pattern(samples=2)
    line = lc.stimulus_lines(rows)[0]
    assert line.startswith("vbit1 bit1 0 pwl(")
    # comparator 1 decides sample 0 after the falling CLK edge at 12 ns
    assert "11n " in line and "11.05n " in line


@pytest.mark.parametrize("text", [
    "",
    "sample,comparator,bit\n0,1,0\n",
    "sample,comparator,bit,tap\n0,1,2,0\n",
    "sample,comparator,bit,tap\n0,1,0,0\n",
    "sample,comparator,bit,tap\n0,1,0,6\n0,2,0,0\n0,3,0,0\n0,4,0,0\n0,5,0,0\n0,6,0,0\n",
    "sample,comparator,bit,tap\n0,1,x,0\n0,2,0,0\n0,3,0,0\n0,4,0,0\n0,5,0,0\n0,6,0,0\n",
])
def test_garbled_pattern_fails(tmp_path, text):
    path = tmp_path / "pattern.csv"
    path.write_text(text)
    with pytest.raises((ValueError, StopIteration)):
        lc.read_pattern(path)


def write_waves(path, waves, names):
    columns = [waves[name] for name in names]
    header = " ".join(["time"] + names[1:])
    body = np.column_stack([waves["time"] * 1e-9] + columns[1:])
    np.savetxt(path, body, header=header, comments="")


def test_waves_round_trip(tmp_path):
    words = words_of()
    waves = ideal_waves(words)
    names = list(waves)
    path = tmp_path / "bitlogic.dat"
    write_waves(path, waves, names)
    errors, _ = lc.check(lc.read_waves(path), words)
    assert errors == 0


def test_missing_signal_fails():
    words = words_of()
    waves = ideal_waves(words)
    del waves["s42l"]
    with pytest.raises(ValueError):
        lc.check(waves, words)


def test_stopped_clock_fails():
    words = words_of()
    waves = ideal_waves(words)
    waves["ra"] = np.zeros_like(waves["ra"])
    with pytest.raises(ValueError):
        lc.check(waves, words)


def test_truncated_run_fails():
    words = words_of()
    waves = {name: value[: len(value) // 2] for name, value in ideal_waves(words).items()}
    with pytest.raises(ValueError):
        lc.check(waves, words)


@pytest.mark.parametrize("text", ["", "time a\n", "time a\n0 1\n1e-9 nan\n", "x a\n0 1\n1 2\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "bitlogic.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        lc.read_waves(path)


def test_main_fails_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        lc.main([])


def test_committed_pattern_toggles_every_bit_and_uses_every_tap():
    rows = lc.read_pattern(lc.PATTERN)
    words = lc.expected_words(rows)
    for k in range(lc.BITS):
        bits = [word[k] for word in words]
        steps = set(zip(bits, bits[1:]))
        assert (0, 1) in steps and (1, 0) in steps
    assert {row[3] for row in rows} == set(range(lc.TAP_LAST_LATE + 1))
