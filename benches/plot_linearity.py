#!/usr/bin/env python3
"""DNL and INL of a ramp record (input, code per line) as a PNG."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.linearity import dnl_inl, transition_levels  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_linearity.py RAMP_CODES.txt OUT.png")
    record = np.loadtxt(sys.argv[1], ndmin=2)
    dnl, inl = dnl_inl(transition_levels(record[:, 0], record[:, 1].astype(int)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(np.arange(1, len(dnl) + 1), dnl, where="mid")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, len(inl) + 1), inl, marker=".")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
