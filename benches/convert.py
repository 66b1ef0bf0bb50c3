#!/usr/bin/env python3
"""Whole-converter runs on a ramp or a sine, split into chunks of separate ngspice processes.

Each chunk starts from the converter's own wake (supplies up with PD high, PD released at 1.5 ns) and
converts PREROLL samples before its first measured one, so that the bias and both chains have settled.
The chunks run side by side, one single-thread ngspice process each, in a folder of their own.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.conversion import align, code_error, fit_aperture, ideal_codes  # noqa: E402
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
TAIL = 1
FULL_SCALE = 0.5
COMMON_MODE = 0.6
APERTURE_GUESS = 0.2e-9
# the fit searches twice the range that the aperture row allows, so that a late sampling instant shows
APERTURE_SEARCH = 1.0e-9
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


def ramp_sources(inputs_at, stop, cycles):
    """Input sources as PWL on a grid of eight points a cycle; inputs_at(t) gives the differential input."""
    grid = np.linspace(0, stop, int(cycles * 8) + 1)
    differential = inputs_at(grid)
    return [f"vinp inp_src 0 pwl({pwl(grid, COMMON_MODE + differential / 2)})",
            f"vinn inn_src 0 pwl({pwl(grid, COMMON_MODE - differential / 2)})"]


def sine_sources(amplitude, frequency, start):
    """Input sources as exact sines whose phase at time 0 is that of the record at time start."""
    phase = np.degrees(2 * np.pi * frequency * start) % 360
    return [f"vinp inp_src 0 sin({COMMON_MODE} {amplitude / 2:.6e} {frequency:.6e} 0 0 {phase:.6f})",
            f"vinn inn_src 0 sin({COMMON_MODE} {amplitude / 2:.6e} {frequency:.6e} 0 0 {(phase + 180) % 360:.6f})"]


def deck(env, name, title, sources, cycles):
    stop = FIRST_EDGE + PERIOD * cycles
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.expandvars(KIT_CELLS)}"]
    lines += [f".include {ROOT / path}" for path in NETLISTS]
    lines += [f".param clk_start={FIRST_EDGE} clk_half={PERIOD / 2} clk_period={PERIOD} pd_level={{vddd}} pd_release=1.5n vref=0.25",
              f".include {ROOT / 'benches/converter.inc'}"]
    lines += sources
    lines += [".control",
              "save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vdda#branch vddd#branch",
              f"tran 20p {stop:.6e} 0 50p",
              "let ivdda = -vdda#branch",
              "let ivddd = -vddd#branch",
              f"wrdata {name}.txt v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) ivdda ivddd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, jobs):
    """Run the chunk decks side by side, each in its own folder, one thread each, and return the
    processor seconds that they took together.

    signoff runs each bench with OMP_NUM_THREADS=1 and up to one bench run per core; a chunk is a
    single-thread process, and up to one chunk per core of the machine runs at once.
    """
    folder = Path(env["SIGNOFF_DIR"])
    cores = max(1, len(os.sched_getaffinity(0)))

    def one(job):
        name, text = job
        where = folder / name
        where.mkdir(exist_ok=True)
        (where / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
        (where / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode or FAILURE.search(done.stdout + done.stderr):
            raise RuntimeError(f"ngspice failed on {name}; see {where / (name + '.log')}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(min(cores, len(jobs))) as pool:
        list(pool.map(one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def words(env, name, count):
    """Output words of samples 0 .. count-1 of a chunk, read 2 ns after each rising edge."""
    table = read_table(Path(env["SIGNOFF_DIR"]) / name / f"{name}.txt", VECTORS)
    supply = float(os.environ.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
    read_at = edges(PREROLL + count + LATENCY) + PERIOD / 2
    all_words = sample_words(table["time"], [table[bit] for bit in VECTORS[:6]], read_at, supply)
    return align(all_words, PREROLL + LATENCY, count), table


def chunked(env, kind, sources_for, count, chunks):
    """Simulate samples 0 .. count-1 in chunks. sources_for(first, cycles) gives a chunk's input sources
    when its first simulated sample is sample first. Returns each chunk's codes and table, the processor
    seconds of all chunks and their cycles."""
    if count % chunks:
        raise ValueError(f"{count} samples do not split into {chunks} equal chunks")
    size = count // chunks
    cycles = PREROLL + size + LATENCY + TAIL
    jobs = []
    for chunk in range(chunks):
        name = f"{kind}{chunk}"
        jobs.append((name, deck(env, name, f"chunk {chunk} of the {kind} record",
                                sources_for(chunk * size - PREROLL, cycles), cycles)))
    seconds = simulate(env, jobs)
    codes, tables = [], []
    for chunk in range(chunks):
        found, table = words(env, f"{kind}{chunk}", size)
        codes.append(found)
        tables.append(table)
    return codes, tables, seconds, chunks * cycles


def ramp(env, chunks, count):
    values = ramp_inputs(count, FULL_SCALE)
    step = values[1] - values[0]

    def sources_for(first, cycles):
        # sample n is taken about APERTURE_GUESS after the n-th measured edge
        def inputs_at(times):
            return values[0] + (first + (times - FIRST_EDGE - APERTURE_GUESS) / PERIOD) * step
        return ramp_sources(inputs_at, FIRST_EDGE + PERIOD * cycles, cycles)

    parts, _, seconds, cycles = chunked(env, "ramp", sources_for, count, chunks)
    size = count // chunks
    first_errors = [abs(int(part[0]) - int(ideal_codes(values[chunk * size:chunk * size + 1], FULL_SCALE)[0]))
                    for chunk, part in enumerate(parts)]
    codes = np.concatenate(parts)
    dnl, inl = dnl_inl(transition_levels(values, codes, 6, FULL_SCALE))
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"missing_codes = {len(missing_codes(codes))}")
    print(f"code_error_lsb = {code_error(codes, ideal_codes(values, FULL_SCALE))}")
    print(f"first_code_error_lsb = {max(first_errors)}")
    print(f"cpu_seconds_per_cycle = {seconds / cycles:.2f}")
    print(f"cpu_seconds_per_sample = {seconds / count:.2f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "ramp_codes.txt", np.column_stack([values, codes]), fmt="%.6e %d")


def dynamic(env, chunks, count, cycles_in):
    frequency = cycles_in / (count * PERIOD)
    amplitude = 0.99 * FULL_SCALE / 2

    def sources_for(first, cycles):
        # the record's time 0 is the first measured edge
        return sine_sources(amplitude, frequency, first * PERIOD - FIRST_EDGE)

    parts, tables, seconds, cycles = chunked(env, "sine", sources_for, count, chunks)
    codes = np.concatenate(parts)
    delay, error = fit_aperture(np.arange(count) * PERIOD, codes, amplitude, frequency, full_scale=FULL_SCALE,
                                high=APERTURE_SEARCH, steps=1001)
    start, stop = FIRST_EDGE + PREROLL * PERIOD, FIRST_EDGE + (PREROLL + count // chunks) * PERIOD
    vdda, vddd = float(env["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
    power = np.mean([average_power(table["time"], table["ivdda"], vdda, start, stop)
                     + average_power(table["time"], table["ivddd"], vddd, start, stop) for table in tables])
    print(f"input_mhz = {frequency / 1e6:.3f}")
    print(f"aperture_ns = {delay * 1e9:.3f}")
    print(f"code_error_lsb = {error}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_seconds_per_cycle = {seconds / cycles:.2f}")
    print(f"cpu_seconds_per_sample = {seconds / count:.2f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "sine_codes.txt", codes, fmt="%d")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "sine"])
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--chunks", type=int, default=4)
    parser.add_argument("--cycles-in", type=int, default=63, help="input cycles in the sine record")
    args = parser.parse_args()
    env = environment()
    if args.kind == "ramp":
        ramp(env, args.chunks, args.samples)
    else:
        dynamic(env, args.chunks, args.samples, args.cycles_in)


if __name__ == "__main__":
    main()
