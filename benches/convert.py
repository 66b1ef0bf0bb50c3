#!/usr/bin/env python3
"""Whole-converter runs on a ramp or a sine, split into chunks of separate ngspice processes.

Each chunk starts awake: VDDA is up and PD is low from the start, and the bias lines, VCM nodes and
bootstrap capacitors are set by .ic from an operating point of the bias and vcm cells that this run finds
first, with the stage cells that load their lines. The nodes that float while a stage holds start at
their reset levels, as after a long run of zero samples. VDDD alone ramps up in the first nanosecond,
because the whole converter has no operating point with the logic at full supply at every corner.
Each chunk then converts PREROLL samples before its first measured one. The chunks run side by side,
one single-thread ngspice process each, in a folder of their own.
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
import measure.tie as tie_rule  # noqa: E402

NETLISTS = ["netlist/frontend.spice", "netlist/stage.spice", "netlist/clkin.spice", "netlist/clkgen.spice",
            "netlist/bitlogic.spice", "netlist/sap_adc.spice"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 4e-9
FIRST_EDGE = 1e-9
LATENCY = 4
PREROLL = 3
TAIL = 1
STAGES = 6
RAMP_POINTS = 8
MAX_STEP = "50p"
FULL_SCALE = 0.5
COMMON_MODE = 0.6
APERTURE_GUESS = 0.2e-9
# the fit searches twice the range that the aperture row allows, so that a late sampling instant shows
APERTURE_SEARCH = 1.0e-9
# the code 31 centre, then -1 LSB, 0 V and 5 uV either side, T2 (125 mV) and 5 uV either side
TIE_SETTLE_INPUT = -3.90625e-3
TIE_INPUTS = (-7.8125e-3, -5e-6, 0.0, 5e-6, 0.125 - 5e-6, 0.125, 0.125 + 5e-6)
TIE_CHANGE = 1.5e-9
BIAS_LINES = [f"ihs{stage}" for stage in range(1, 7)] + [f"ihr{stage}" for stage in range(1, 7)] + \
    [f"ic{stage}" for stage in range(1, 7)]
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


def ramp_sources(inputs_at, stop, cycles, points=RAMP_POINTS):
    """Input sources as PWL on a grid of points a cycle (0 gives the two end points, for an input linear
    in time); inputs_at(t) gives the differential input."""
    grid = np.linspace(0, stop, int(cycles * points) + 1 if points else 2)
    differential = inputs_at(grid)
    return [f"vinp inp_src 0 pwl({pwl(grid, COMMON_MODE + differential / 2)})",
            f"vinn inn_src 0 pwl({pwl(grid, COMMON_MODE - differential / 2)})"]


def sine_sources(amplitude, frequency, start):
    """Input sources as exact sines whose phase at time 0 is that of the record at time start."""
    phase = np.degrees(2 * np.pi * frequency * start) % 360
    return [f"vinp inp_src 0 sin({COMMON_MODE} {amplitude / 2:.6e} {frequency:.6e} 0 0 {phase:.6f})",
            f"vinn inn_src 0 sin({COMMON_MODE} {amplitude / 2:.6e} {frequency:.6e} 0 0 {(phase + 180) % 360:.6f})"]


def operating_point(env):
    """Node voltages of the bias and vcm cells awake, with the hold and comparator cells on their lines."""
    lines = ["* bias and vcm operating point, lines loaded by their stage cells",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "vdda vdda 0 {vdd}", "vpd pd 0 0", "vrst rst 0 {vddd}", f"vcm cm 0 {COMMON_MODE}", "vclk clk 0 0",
             f"xbias vdda 0 pd {' '.join(BIAS_LINES)} bias", "xvcm vdda 0 pd vcmh vcmc vcm"]
    for index, line in enumerate(BIAS_LINES):
        if line.startswith("ic"):
            lines.append(f"xload{index} vdda 0 vcmc vcmc clk {line} op{index} on{index} comparator")
        else:
            lines.append(f"xload{index} vdda 0 cm cm op{index} on{index} rst vcmh {line} hold")
    lines += [".control", "op", "print all", ".endc", ".end"]
    where = Path(env["SIGNOFF_DIR"]) / "bias_op"
    where.mkdir(exist_ok=True)
    (where / "bias_op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "bias_op.sp"], cwd=where, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (where / "bias_op.log").write_text(done.stdout + done.stderr)
    if done.returncode or FAILURE.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on the bias operating point; see {where / 'bias_op.log'}")
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xbias\.\w+|xvcm\.\w+|vcm[hc]|ih[sr]\d|ic\d) = (\S+)$",
                                                               done.stdout)}
    missing = [name for name in BIAS_LINES + ["vcmh", "vcmc"] if name not in found]
    if missing:
        raise RuntimeError(f"the bias operating point has no value for {', '.join(missing)}")
    # a constant-gm reference also has a state without current, which an operating point can find
    vdda = float(env["SIGNOFF_VDD"])
    idle = [name for name in BIAS_LINES if vdda - found[name] < 0.3]
    if idle:
        raise RuntimeError(f"the bias operating point carries no current on {', '.join(idle)}")
    return found


def awake_conditions(found):
    """.ic lines that start a chunk awake, from the bias and vcm operating point."""
    vcmh, vcmc = found["vcmh"], found["vcmc"]
    levels = {f"xadc.{name}": value for name, value in found.items()}

    # bootstrap capacitors charged across VDDA, as their precharge leaves them
    for chain in "sr":
        for switch in "pns":
            levels[f"xadc.xfront_{chain}.xboot_{switch}.top"] = "{vdd}"
            levels[f"xadc.xfront_{chain}.xboot_{switch}.bot"] = 0

    # floating nodes of the holding stages at their reset levels
    for stage in range(1, STAGES + 1):
        core = f"xadc.xstage{stage}.xcore"
        for chain in "sr":
            for side in "pn":
                levels[f"{core}.xhold_{chain}.g{side}"] = vcmh
        for side in "pn":
            levels[f"xadc.xstage{stage}.n{side}"] = vcmc
        for bit in range(1, stage):
            for plate in "abcd":
                levels[f"xadc.xstage{stage}.t{bit}{plate}"] = vcmc
        if stage != 2:
            for side in "pn":
                levels[f"xadc.xstage{stage}.xd_{side}.d"] = vcmc

    entries = [f"v({node})={value if isinstance(value, str) else f'{value:.6g}'}" for node, value in levels.items()]
    return [".ic " + " ".join(entries[start:start + 8]) for start in range(0, len(entries), 8)]


def deck(env, name, title, sources, cycles, conditions, record=None):
    """A chunk's deck. record names a second table of the input and DOUT, as the tie measurement reads it."""
    stop = FIRST_EDGE + PERIOD * cycles
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.expandvars(KIT_CELLS)}"]
    lines += [f".include {ROOT / path}" for path in NETLISTS]
    lines += [f".param clk_start={FIRST_EDGE} clk_half={PERIOD / 2} clk_period={PERIOD} awake=1 pd_level=0 pd_release=1.5n vref=0.25",
              f".include {ROOT / 'benches/converter.inc'}"]
    lines += sources + conditions
    lines += [".control",
              "save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vdda#branch vddd#branch" + " v(dif)" * bool(record),
              f"tran 20p {stop:.6e} 0 {MAX_STEP}",
              "let ivdda = -vdda#branch",
              "let ivddd = -vddd#branch",
              f"wrdata {name}.txt v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) ivdda ivddd"]
    if record:
        lines.append(f"wrdata {record} v(dif) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)")
    lines += [".endc", ".end"]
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
    conditions = awake_conditions(operating_point(env))
    jobs = []
    for chunk in range(chunks):
        name = f"{kind}{chunk}"
        jobs.append((name, deck(env, name, f"chunk {chunk} of the {kind} record",
                                sources_for(chunk * size - PREROLL, cycles), cycles, conditions)))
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
    print(f"cpu_seconds = {seconds:.0f}")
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
    print(f"cpu_seconds = {seconds:.0f}")
    print(f"cpu_seconds_per_cycle = {seconds / cycles:.2f}")
    print(f"cpu_seconds_per_sample = {seconds / count:.2f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "sine_codes.txt", codes, fmt="%d")


def tie(env):
    """Samples on and beside the thresholds of bits 1 and 2 after settle samples at the code 31 centre.

    Each input changes 1.5 ns after the CLK edge before its own, while the sampler holds.
    """
    settle = [TIE_SETTLE_INPUT] * (PREROLL + tie_rule.SETTLE_CHECK)
    inputs = settle + list(TIE_INPUTS)
    times, levels = [0.0], [inputs[0]]
    for sample, value in enumerate(inputs[1:], start=1):
        change = FIRST_EDGE + PERIOD * (sample - 1) + TIE_CHANGE
        times += [change, change + 50e-12]
        levels += [levels[-1], value]
    differential = np.array(levels)
    sources = [f"vdif dif 0 pwl({pwl(times, differential)})",
               f"vinp inp_src 0 pwl({pwl(times, COMMON_MODE + differential / 2)})",
               f"vinn inn_src 0 pwl({pwl(times, COMMON_MODE - differential / 2)})"]
    cycles = len(inputs) + LATENCY + TAIL
    name = "tie"
    text = deck(env, name, "samples on and beside the thresholds of bits 1 and 2", sources, cycles,
                awake_conditions(operating_point(env)), record="tie_inputs.txt")
    seconds = simulate(env, [(name, text)])
    supply = float(os.environ.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
    found, codes = tie_rule.read_samples(Path(env["SIGNOFF_DIR"]) / name / "tie_inputs.txt", supply,
                                         first=len(settle), count=len(TIE_INPUTS))
    for value, code in zip(found, codes):
        print(f"input {value * 1e3:+.6f} mV: code {code}, allowed {sorted(tie_rule.allowed_codes(value))}")
    print(f"tie_failures = {tie_rule.tie_failures(found, codes)}")
    print(f"cpu_seconds = {seconds:.0f}")
    print(f"cpu_seconds_per_cycle = {seconds / cycles:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "sine", "tie"])
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--chunks", type=int, default=4)
    parser.add_argument("--cycles-in", type=int, default=63, help="input cycles in the sine record")
    args = parser.parse_args()
    env = environment()
    if args.kind == "ramp":
        ramp(env, args.chunks, args.samples)
    elif args.kind == "tie":
        tie(env)
    else:
        dynamic(env, args.chunks, args.samples, args.cycles_in)


if __name__ == "__main__":
    main()
