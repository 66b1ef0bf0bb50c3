"""Largest voltage across any two terminals of the bootstrapped sampler's devices."""

import os
from itertools import combinations
from pathlib import Path

import numpy as np

from measure.records import read_table

# terminals of each device, as saved nets; "port:" names are the instance's own ports
BOOTSTRAP = {
    "m1": ("bot", "onb", "vss"), "m2": ("top", "gate", "vdda"), "m3": ("bot", "gate", "vin"),
    "m4": ("gate", "x", "top"), "m5": ("x", "gate", "bot"), "m6": ("x", "on", "bot"),
    "m7": ("vdda", "on", "x"), "m8": ("gate", "vdda", "mid"), "m9": ("mid", "onb", "vss"),
}
PORTS = {"p": {"on": "trk", "onb": "trkb", "vin": "inp"}, "n": {"on": "trk", "onb": "trkb", "vin": "inn"},
         "s": {"on": "sht", "onb": "shtb", "vin": "inp"}}
SWITCHES = {"switch_p": ("inp", "boot_p.gate", "pp"), "switch_n": ("inn", "boot_n.gate", "pn"),
            "short": ("pp", "boot_s.gate", "pn")}
INNER = ("top", "bot", "gate", "x", "mid")


def columns():
    names = [f"boot_{side}.{net}" for side in "pns" for net in INNER]
    return names + ["inp", "inn", "pp", "pn", "vdda", "trk", "trkb", "sht", "shtb"]


def worst_stress(table):
    """(volts, device) of the largest |V| between two terminals of any device."""
    def net(side, name):
        if name == "vss":
            return np.zeros_like(table["time"])
        if name in INNER:
            return table[f"boot_{side}.{name}"]
        return table[PORTS[side].get(name, name)]

    worst = (0.0, "")
    for side in "pns":
        for device, terminals in BOOTSTRAP.items():
            for a, b in combinations(terminals, 2):
                value = float(np.max(np.abs(net(side, a) - net(side, b))))
                worst = max(worst, (value, f"boot_{side}.{device}"))
    for device, terminals in SWITCHES.items():
        for a, b in combinations(terminals, 2):
            value = float(np.max(np.abs(table[a] - table[b])))
            worst = max(worst, (value, device))
    return worst


def main():
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "stress.txt", columns())
    volts, device = worst_stress(table)
    print(f"stress_v = {volts:.4f}")
    print(f"worst device: {device}")


if __name__ == "__main__":
    main()
