import numpy as np
import pytest

from measure.power import average_power
from measure.records import RecordError, read_table, sample_words


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, -time]))
    table = read_table(path, ["a", "b"])
    assert table["b"][-1] == pytest.approx(-1e-9)
    with pytest.raises(RecordError):
        read_table(path, ["a"])
    with pytest.raises(RecordError):
        read_table(tmp_path / "none.txt", ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(RecordError):
        read_table(path, ["a", "b"])


def test_words_are_most_significant_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, 1.2), np.zeros(2)
    assert list(sample_words(time, [high, low, low], [0.5], 1.2)) == [4]
    assert list(sample_words(time, [low, low, high], [0.5], 1.2)) == [1]


def test_undefined_bit_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(RecordError):
        sample_words(time, [np.full(2, 0.6)], [0.5], 1.2)
    with pytest.raises(RecordError):
        sample_words(time, [np.zeros(2)], [1.5], 1.2)


def test_average_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2 * 2e-3, rel=0.02)
    assert average_power(time, current, 1.2, 6e-9, 9e-9) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        average_power(time, current, 1.2, 5e-9, 20e-9)
