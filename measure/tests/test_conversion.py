import numpy as np
import pytest

from measure.conversion import align, code_error, fit_aperture, ideal_codes, sine

FS, FIN = 250e6, 250e6 * 31 / 64


def test_ideal_codes_edges():
    lsb = 0.5 / 64
    assert list(ideal_codes([-0.25, -0.25 + lsb * 0.99, -0.25 + lsb * 1.01, 0.0, 0.2499, 0.3])) == [0, 0, 1, 32, 63, 63]


def test_align_and_error():
    words = np.array([7, 7, 7, 10, 11, 12])
    assert list(align(words, 3, 3)) == [10, 11, 12]
    assert code_error(align(words, 3, 3), [10, 12, 12]) == 1
    with pytest.raises(ValueError):
        align(words, 4, 3)
    with pytest.raises(ValueError):
        code_error([1, 2], [1, 2, 3])


def record(delay, count=64):
    times = np.arange(count) / FS
    return times, ideal_codes(sine(times + delay, 0.245, FIN, 0.3))


def test_delayed_record_gives_its_delay():
    times, codes = record(0.2e-9)
    delay, error = fit_aperture(times, codes, 0.245, FIN, 0.3)
    assert error == 0
    assert delay == pytest.approx(0.2e-9, abs=0.03e-9)


def test_one_code_slip_reads_one_lsb():
    times, codes = record(0.1e-9)
    codes[17] += 1 if codes[17] < 63 else -1
    _, error = fit_aperture(times, codes, 0.245, FIN, 0.3)
    assert error == 1


def test_sign_swapped_record_fails():
    times, codes = record(0.1e-9)
    _, error = fit_aperture(times, 63 - codes, 0.245, FIN, 0.3)
    assert error > 10


def test_garbled_record_fails():
    times, codes = record(0.1e-9)
    with pytest.raises(ValueError):
        fit_aperture(times[:-1], codes, 0.245, FIN, 0.3)
