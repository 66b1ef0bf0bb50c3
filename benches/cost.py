#!/usr/bin/env python3
"""Processor seconds of every bench run in a signoff output folder, as a markdown table.

Plain decks report ngspice's own analysis time (the rusage line at the end of each deck); the runners
of the whole converter and the offset search report the processor time of their ngspice children.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)
CORNERS = ("tt", "ss", "ff")
RUNNER = re.compile(r"^cpu_seconds = ([\d.eE+-]+)", re.M)


def run_seconds(folder):
    """Processor seconds of one run folder, or None where it left no figure."""
    for name, pattern in (("command.log", RUNNER), ("run.log", ANALYSIS)):
        log = folder / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if found:
                return sum(float(value) for value in found)
    return None


def table(spec):
    rows = defaultdict(dict)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            rows[bench.name][run.name] = run_seconds(run)
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cost.py SIGNOFF_OUTPUT_FOLDER (for example build/signoff/adc)")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec} holds no bench runs")
    total = 0.0
    print("| Bench | Runs | tt (s) | ss (s) | ff (s) | All (s) |")
    print("|---|---|---|---|---|---|")
    for bench, runs in table(spec).items():
        missing = [name for name, value in runs.items() if value is None]
        if missing:
            sys.exit(f"{bench}: the runs {', '.join(missing)} left no processor time")
        corners = {corner: sum(value for name, value in runs.items() if name.split("_")[0] == corner)
                   for corner in CORNERS}
        total += sum(runs.values())
        cells = " | ".join(f"{corners[corner]:.0f}" for corner in CORNERS)
        print(f"| {bench} | {len(runs)} | {cells} | {sum(runs.values()):.0f} |")
    print(f"| all | | | | | {total:.0f} |")


if __name__ == "__main__":
    main()
