#!/usr/bin/env python3
"""Whole-converter runs on a ramp or a sine, split into chunks of separate ngspice processes."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.conversion import align, code_error, fit_aperture, ideal_codes, sine  # noqa: E402
from measure.linearity import dnl_inl, missing_codes, ramp_inputs, transition_levels  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.records import read_table, sample_words  # noqa: E402

NETLISTS = ["netlist/frontend.spice", "netlist/stage.spice", "netlist/clkin.spice", "netlist/clkgen.spice",
            "netlist/bitlogic.spice", "netlist/sap_adc.spice"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 4e-9
FIRST_EDGE = 1e-9
LATENCY = 4
PREROLL = 20
TAIL = 5
FULL_SCALE = 0.5
COMMON_MODE = 0.6
APERTURE_GUESS = 0.2e-9
VECTORS = ["dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "ivdda", "ivddd"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|undefined parameter|singular matrix", re.I | re.M)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"convert.py runs under signoff, which sets {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def edges(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def pwl(times, values):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))


def deck(env, name, title, inputs_at, cycles):
    """A chunk's deck. inputs_at(t) gives the differential input at the times the PWL lists."""
    stop = FIRST_EDGE + PERIOD * cycles
    grid = np.linspace(0, stop, int(cycles * 8) + 1)
    differential = inputs_at(grid)
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.expandvars(KIT_CELLS)}"]
    lines += [f".include {ROOT / path}" for path in NETLISTS]
    lines += [f".param clk_start={FIRST_EDGE} clk_half={PERIOD / 2} clk_period={PERIOD} pd_level={{vddd}} pd_release=1.5n vref=0.25",
              f".include {ROOT / 'benches/converter.inc'}",
              f"vinp inp_src 0 pwl({pwl(grid, COMMON_MODE + differential / 2)})",
              f"vinn inn_src 0 pwl({pwl(grid, COMMON_MODE - differential / 2)})",
              ".control",
              "save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vdda#branch vddd#branch",
              f"tran 20p {stop:.6e} 0 50p",
              "let ivdda = -vdda#branch",
              "let ivddd = -vddd#branch",
              f"wrdata {name}.txt v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) ivdda ivddd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, jobs):
    """Run the decks side by side, no more at once than the cores that signoff gave this bench."""
    folder = Path(env["SIGNOFF_DIR"])
    cores = max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))

    def one(job):
        name, text = job
        (folder / f"{name}.sp").write_text(text)
        before = os.times()
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        after = os.times()
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode or FAILURE.search(done.stdout + done.stderr):
            raise RuntimeError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
        return after.children_user - before.children_user + after.children_system - before.children_system

    with ThreadPoolExecutor(cores) as pool:
        return sum(pool.map(one, jobs))


def words(env, name, count):
    """Output words of samples 0 .. count-1 of a chunk, read 2 ns after each rising edge."""
    table = read_table(Path(env["SIGNOFF_DIR"]) / f"{name}.txt", VECTORS)
    supply = float(os.environ.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
    read_at = edges(PREROLL + count + LATENCY) + PERIOD / 2
    all_words = sample_words(table["time"], [table[bit] for bit in VECTORS[:6]], read_at, supply)
    return align(all_words, PREROLL + LATENCY, count), table


def ramp(env, chunks, count):
    values = ramp_inputs(count, FULL_SCALE)
    step = values[1] - values[0]
    size = count // chunks
    jobs, cycles = [], PREROLL + size + LATENCY + TAIL
    for chunk in range(chunks):
        first = chunk * size - PREROLL

        def inputs_at(times, first=first):
            position = (times - FIRST_EDGE - APERTURE_GUESS) / PERIOD
            return values[0] + (first + position) * step

        jobs.append((f"ramp{chunk}", deck(env, f"ramp{chunk}", f"ramp chunk {chunk}", inputs_at, cycles)))
    seconds = simulate(env, jobs)
    codes, first_errors = [], []
    for chunk in range(chunks):
        found, _ = words(env, f"ramp{chunk}", size)
        expected = ideal_codes(values[chunk * size:(chunk + 1) * size], FULL_SCALE)
        first_errors.append(abs(int(found[0]) - int(expected[0])))
        codes.append(found)
    codes = np.concatenate(codes)
    dnl, inl = dnl_inl(transition_levels(values, codes, 6, FULL_SCALE))
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"missing_codes = {len(missing_codes(codes))}")
    print(f"code_error_lsb = {code_error(codes, ideal_codes(values, FULL_SCALE))}")
    print(f"first_code_error_lsb = {max(first_errors)}")
    print(f"cpu_seconds_per_cycle = {seconds / (chunks * cycles):.2f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "ramp_codes.txt", np.column_stack([values, codes]), fmt="%.6e %d")


def dynamic(env, count, cycles_in):
    frequency = cycles_in / (count * PERIOD)
    amplitude = 0.99 * FULL_SCALE / 2

    def inputs_at(times):
        return sine(times - FIRST_EDGE - PREROLL * PERIOD, amplitude, frequency)

    cycles = PREROLL + count + LATENCY + TAIL
    seconds = simulate(env, [("sine", deck(env, "sine", "full-scale sine", inputs_at, cycles))])
    codes, table = words(env, "sine", count)
    delay, error = fit_aperture(np.arange(count) * PERIOD, codes, amplitude, frequency, full_scale=FULL_SCALE)
    start, stop = FIRST_EDGE + PREROLL * PERIOD, FIRST_EDGE + (PREROLL + count) * PERIOD
    vdda, vddd = float(env["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
    power = average_power(table["time"], table["ivdda"], vdda, start, stop) + average_power(table["time"], table["ivddd"], vddd, start, stop)
    print(f"input_mhz = {frequency / 1e6:.3f}")
    print(f"aperture_ns = {delay * 1e9:.3f}")
    print(f"code_error_lsb = {error}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_seconds_per_cycle = {seconds / cycles:.2f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "sine_codes.txt", codes, fmt="%d")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "sine"])
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--chunks", type=int, default=4)
    parser.add_argument("--cycles-in", type=int, default=31, help="input cycles in the sine record")
    args = parser.parse_args()
    env = environment()
    if args.kind == "ramp":
        ramp(env, args.chunks, args.samples)
    else:
        dynamic(env, args.samples, args.cycles_in)


if __name__ == "__main__":
    main()
