import numpy as np

from measure.stress import columns, worst_stress


def flat_table(level=0.0):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time} | {name: np.full(5, level) for name in columns()}


def test_flat_record_has_no_stress():
    assert worst_stress(flat_table())[0] == 0.0


def test_boosted_gate_against_ground_is_found_by_name():
    table = flat_table()
    table["boot_s.gate"] = np.array([0.0, 0.0, 1.6, 0.0, 0.0])
    volts, device = worst_stress(table)
    assert abs(volts - 1.6) < 1e-9
    assert device.startswith("boot_s") or device == "short"


def test_worst_of_two_orders():
    first, second = flat_table(), flat_table()
    first["boot_p.top"][2], first["boot_n.top"][2] = 1.9, 1.7
    second["boot_p.top"][2], second["boot_n.top"][2] = 1.7, 1.9
    assert worst_stress(first)[0] == worst_stress(second)[0]
    assert worst_stress(first)[1].startswith("boot_p") and worst_stress(second)[1].startswith("boot_n")
