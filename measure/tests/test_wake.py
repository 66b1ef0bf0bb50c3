import numpy as np
import pytest

from measure.wake import ready_time, settle_time


def test_settle_time_known_answer():
    instants = np.arange(25) * 4e-9
    words = np.array([0] * 8 + [40, 44, 46, 45, 45, 44, 45] + [45, 44, 45, 45, 45, 45, 46, 45, 45, 45])
    delay, settled = settle_time(instants, words, release=2e-9)
    assert settled == 45
    assert delay == pytest.approx(9 * 4e-9 - 2e-9)


def test_late_excursion_restarts_the_count():
    instants = np.arange(25) * 4e-9
    early = np.array([45] * 10 + [47] + [45] * 14)
    assert settle_time(instants, early, 0)[0] == pytest.approx(11 * 4e-9)


def test_unsettled_or_short_records_fail():
    instants = np.arange(20) * 4e-9
    with pytest.raises(ValueError):
        settle_time(instants, np.arange(20), 0)
    with pytest.raises(ValueError):
        settle_time(instants[:3], np.array([1, 1, 1]), 0)


def test_ready_time():
    time = np.linspace(0, 100e-9, 101)
    ready = np.where(time > 60e-9, 1.2, 0.0)
    assert ready_time(time, ready, 10e-9, 1.2) == pytest.approx(51e-9)
    assert ready_time(time, np.zeros(101), 10e-9, 1.2) is None
