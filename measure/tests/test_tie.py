import numpy as np
import pytest

from measure.records import RecordError
from measure.tie import FIRST_EDGE, LATENCY, PERIOD, allowed_codes, read_samples, tie_failures

LSB = 0.5 / 64
T2 = 0.125
TIES = [-LSB, -5e-6, 0.0, 5e-6, T2 - 5e-6, T2, T2 + 5e-6]
GOOD = [31, 31, 32, 32, 47, 48, 48]
FIRST = 6


def write_record(path, inputs, codes, supply=1.2, first=FIRST - 3):
    """A wrdata table of the input and DOUT: sample k's input around its edge, its code from the edge LATENCY cycles on."""
    count = first + len(inputs) + LATENCY + 1
    time = np.arange(0, FIRST_EDGE + PERIOD * count, 10e-12)
    index = np.floor((time - FIRST_EDGE + 2.5e-9) / PERIOD).astype(int) - first
    dif = np.asarray(inputs)[np.clip(index, 0, len(inputs) - 1)]
    word_index = np.floor((time - FIRST_EDGE - 0.5e-9) / PERIOD).astype(int) - LATENCY - first
    words = np.asarray(codes)[np.clip(word_index, 0, len(codes) - 1)]
    bits = [supply * ((words >> bit) & 1) for bit in range(5, -1, -1)]
    columns = []
    for vector in [dif] + bits:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def preroll(settle=3):
    return [-LSB / 2] * settle, [31] * settle


def test_allowed_codes():
    assert allowed_codes(-LSB) == {30, 31}
    assert allowed_codes(-LSB * 1.5) == {30}
    assert allowed_codes(-5e-6) == {31, 32}
    assert allowed_codes(0.0) == {31, 32}
    assert allowed_codes(5e-6) == {31, 32}
    assert allowed_codes(T2 - 5e-6) == {47, 48}
    assert allowed_codes(T2) == {47, 48}
    assert allowed_codes(T2 + 5e-6) == {47, 48}
    assert allowed_codes(-T2) == {15, 16}
    assert allowed_codes(10e-3) == {33}
    assert allowed_codes(T2 + 20e-6) == {48}


def test_known_record_has_no_failure(tmp_path):
    inputs, codes = preroll()
    write_record(tmp_path / "tie.txt", inputs + TIES, codes + GOOD)
    found_inputs, found_codes = read_samples(tmp_path / "tie.txt", 1.2, FIRST, len(TIES))
    assert list(found_codes) == GOOD
    assert found_inputs == pytest.approx(TIES, abs=1e-12)
    assert tie_failures(found_inputs, found_codes) == 0


def test_wrong_codes_are_counted(tmp_path):
    inputs, codes = preroll()
    wrong = list(GOOD)
    wrong[0] = 29
    wrong[5] = 49
    write_record(tmp_path / "tie.txt", inputs + TIES, codes + wrong)
    assert tie_failures(*read_samples(tmp_path / "tie.txt", 1.2, FIRST, len(TIES))) == 2
    assert tie_failures(TIES, [63 - code for code in GOOD]) == 4
    assert tie_failures(TIES, [48, 48, 48, 48, 31, 32, 32]) == len(GOOD)


def test_unsettled_converter_fails(tmp_path):
    inputs, _ = preroll()
    write_record(tmp_path / "tie.txt", inputs + TIES, [31, 12, 31] + GOOD)
    with pytest.raises(RecordError):
        read_samples(tmp_path / "tie.txt", 1.2, FIRST, len(TIES))


def test_garbled_input_fails(tmp_path):
    with pytest.raises(RecordError):
        read_samples(tmp_path / "none.txt", 1.2, FIRST, len(TIES))
    inputs, codes = preroll()
    write_record(tmp_path / "tie.txt", inputs + TIES, codes + GOOD)
    with pytest.raises(RecordError):
        read_samples(tmp_path / "tie.txt", 2.4, FIRST, len(TIES))
    table = np.loadtxt(tmp_path / "tie.txt")
    np.savetxt(tmp_path / "short.txt", table[: len(table) // 2])
    with pytest.raises(RecordError):
        read_samples(tmp_path / "short.txt", 1.2, FIRST, len(TIES))
    with pytest.raises(ValueError):
        tie_failures(TIES, GOOD[:-1])
    with pytest.raises(ValueError):
        tie_failures([float("nan")], [32])
