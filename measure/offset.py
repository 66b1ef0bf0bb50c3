#!/usr/bin/env python3
"""Input offset of the comparator, found by bisection on one mismatch sample.

The search keeps one ngspice process open and moves the parameter vos of the
fixture deck with alterparam and reset, so every step sees the same draw. A
compare that has not decided by the end of the run reads as 0, as it does in
the chain.
"""

import argparse
import os
import re
import resource
import select
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|undefined parameter", re.I | re.M)


class SearchError(RuntimeError):
    pass


def bisect(decide, low, high, steps):
    """The input at which decide() turns from False to True, after a fixed number of halvings."""
    if steps < 1 or not low < high:
        raise ValueError(f"a search needs low < high and one step or more, not {low}, {high}, {steps}")
    if decide(low):
        raise SearchError(f"the output is already high at {low:g} V, so the offset lies below the range or the outputs are swapped")
    if not decide(high):
        raise SearchError(f"the output is still low at {high:g} V, so the offset lies above the range or the outputs are swapped")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def read_value(text, name):
    """The last 'name = number' in ngspice output."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not found:
        raise SearchError(f"ngspice printed no value of {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise SearchError(f"{name} = {found[-1]} is not a number")
    return float(found[-1])


def outputs_high(outp, outn, half):
    """True for OUTP = 1, False for OUTP = 0 (decided low or not yet decided), as the deadline latch reads it."""
    if outp > half and outn > half:
        raise SearchError(f"OUTP = {outp:.3f} V and OUTN = {outn:.3f} V are both high, which the interlocked outputs never give")
    return outp > half


class Session:
    """One interactive ngspice process on a deck."""

    def __init__(self, deck, folder, log, seconds=300):
        self.log = open(log, "w")
        self.count, self.seconds, self.pending = 0, seconds, b""
        # a deck that does not load makes ngspice ask on stdin, so it is loaded once in batch mode first
        trial = Path(folder) / "offset_load.sp"
        trial.write_text(Path(deck).read_text().replace("\n.end\n", "\n.control\necho deck loaded\nquit\n.endc\n.end\n"))
        check = subprocess.run(["ngspice", "-b", str(trial)], cwd=folder, capture_output=True, text=True, timeout=seconds)
        output = check.stdout + check.stderr
        self.log.write(output)
        if check.returncode or "deck loaded" not in output or FAILURE.search(output):
            self.log.close()
            failure = FAILURE.search(output)
            raise SearchError(f"the deck does not load: {failure.group(0).strip() if failure else f'exit code {check.returncode}'}")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def _line(self):
        while b"\n" not in self.pending:
            ready, _, _ = select.select([self.process.stdout], [], [], self.seconds)
            if not ready:
                self.process.kill()
                raise SearchError(f"ngspice printed nothing for {self.seconds} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                raise SearchError("ngspice stopped before it finished the step")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def send(self, lines):
        self.count += 1
        mark = f"@@done{self.count}"
        self.process.stdin.write(("\n".join([*lines, f"echo {mark}"]) + "\n").encode())
        self.process.stdin.flush()
        text = []
        while (line := self._line()).strip() != mark:
            text.append(line)
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if failure := FAILURE.search(text):
            raise SearchError(f"ngspice failed: {failure.group(0).strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


def compare(session, offset, stop, step):
    """One compare at a differential input of offset volts."""
    last = "[length(time) - 1]"
    text = session.send([f"alterparam vos={offset:.9e}", "reset", f"tran {step} {stop}",
                         f"let outp_end = v(outp){last}", f"let outn_end = v(outn){last}", f"let supply = v(vdda){last}",
                         "print outp_end outn_end supply"])
    return outputs_high(read_value(text, "outp_end"), read_value(text, "outn_end"), read_value(text, "supply") / 2)


def run_deck(fixture, header, netlist, folder):
    """The fixture with the models and cells of this run in front of it."""
    lines = Path(fixture).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = Path(folder) / "offset_run.sp"
    deck.write_text("\n".join([f"* {lines[0]}", f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""]))
    return deck


def search(fixture, header, netlist, folder, low=-20e-3, high=20e-3, steps=12, stop="1.5n", step="20p"):
    """Offset in volts, and the bounds that hold it."""
    deck = run_deck(fixture, header, netlist, folder)
    session = Session(deck, folder, Path(folder) / "offset.log")
    try:
        low, high = bisect(lambda offset: compare(session, offset, stop, step), low, high, steps)
        # the bounds are tried again, which catches a sample that changed under reset
        if compare(session, low, stop, step) or not compare(session, high, stop, step):
            raise SearchError(f"the decisions at {low:g} and {high:g} V changed on a second run")
    finally:
        session.close()
    return (low + high) / 2, low, high


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("fixture", help="deck with the comparator and the parameter vos")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--range-mv", type=float, default=20.0)
    parser.add_argument("--steps", type=int, default=12)
    parser.add_argument("--stop", default="1.5n")
    options = parser.parse_args(arguments)
    missing = [name for name in ("header", "netlist", "folder") if not getattr(options, name)]
    if missing:
        parser.error(f"no {', '.join(missing)}: give them or run under signoff")
    try:
        offset, low, high = search(options.fixture, Path(options.header).resolve(), Path(options.netlist).resolve(),
                                   options.folder, -options.range_mv * 1e-3, options.range_mv * 1e-3, options.steps, options.stop)
    except SearchError as error:
        sys.exit(f"offset search failed: {error}")
    print(f"offset_mv = {offset * 1e3:.5f}")
    print(f"resolution_uv = {(high - low) * 1e6:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
