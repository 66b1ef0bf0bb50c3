import numpy as np
import pytest

from measure.linearity import dnl_inl, missing_codes, ramp_inputs, transition_levels, worst


def ideal(inputs):
    return np.clip(np.floor((inputs + 0.25) / (0.5 / 64)), 0, 63).astype(int)


def test_ideal_ramp_has_no_error():
    inputs = ramp_inputs()
    levels = transition_levels(inputs, ideal(inputs))
    assert levels[0] == pytest.approx(-0.25 + 0.5 / 64)
    dnl, inl = dnl_inl(levels)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9
    assert missing_codes(ideal(inputs)) == []


def test_wide_and_narrow_codes():
    inputs = ramp_inputs()
    codes = ideal(inputs)
    codes[40:44] = 9  # code 10 loses all four samples to code 9
    dnl, _ = dnl_inl(transition_levels(inputs, codes))
    assert dnl[9 - 1] == pytest.approx(1.0, abs=0.05)
    assert dnl[10 - 1] == pytest.approx(-1.0, abs=0.05)
    assert missing_codes(codes) == [10]


def test_half_width_code_reads_minus_half():
    inputs = ramp_inputs()
    codes = ideal(inputs)
    codes[80:82] = 19  # code 20 keeps two of its four samples
    dnl, inl = dnl_inl(transition_levels(inputs, codes))
    assert dnl[20 - 1] == pytest.approx(-0.5, abs=0.02)
    assert dnl[19 - 1] == pytest.approx(0.5, abs=0.02)
    assert inl[20 - 1] == pytest.approx(0.5, abs=0.02)


def test_bow_gives_inl_with_its_sign():
    inputs = ramp_inputs()
    bent = inputs + 0.004 * (1 - (inputs / 0.25) ** 2)  # thresholds reached early in mid-scale
    dnl, inl = dnl_inl(transition_levels(inputs, ideal(bent)))
    assert worst(inl) < -0.3


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.6, 0.5]) == -0.6
    assert worst([-0.5, 0.6, 0.2]) == 0.6


def test_garbled_ramps_fail():
    inputs = ramp_inputs()
    with pytest.raises(ValueError):
        transition_levels(inputs[::-1], ideal(inputs))
    with pytest.raises(ValueError):
        transition_levels(inputs[:100], ideal(inputs[:100]))
    codes = ideal(inputs)
    codes[5] = 64
    with pytest.raises(ValueError):
        transition_levels(inputs, codes)
    with pytest.raises(ValueError):
        dnl_inl(np.zeros(63))
