"""Sequencer bench: the self-checking bench and the reset test of rtl/wake_seq.sv in Icarus.

Compiles tb/wake_seq_tb.sv and tb/wake_seq_reset_tb.sv with the RTL in a run folder ($SIGNOFF_DIR,
else a new folder under build/), runs each, and prints failures and reset_unknowns. Every line that
a run prints must be a known one; a compile or run failure, a missing or garbled figure, or a run
with no checks exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_seq.sv"
RUN_SECONDS = 300

# bench, its figure, its count line, the fewest checks that make a run, its message prefix
BENCHES = (
    ("wake_seq_tb", "failures", "checks", 10000, "mismatch at "),
    ("wake_seq_reset_tb", "reset_unknowns", "reset checks", 300, "unknown at "),
)


class BenchError(RuntimeError):
    pass


def parse(text, figure, count, fewest, message):
    """The figure and the number of checks from a bench's output; every other line a message."""
    value = checks = None
    figure_line = re.compile(rf"^{re.escape(figure)} = (\d+)$")
    count_line = re.compile(rf"^{re.escape(count)}: (\d+)$")
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.startswith(message) and "=" not in line:
            continue
        match = figure_line.match(line)
        if match:
            if value is not None:
                raise BenchError(f"{figure} printed twice")
            value = int(match.group(1))
            continue
        match = count_line.match(line)
        if match:
            if checks is not None:
                raise BenchError(f"{count} printed twice")
            checks = int(match.group(1))
            continue
        raise BenchError(f"unparsed line: {line!r}")
    if value is None:
        raise BenchError(f"no {figure} line")
    if checks is None:
        raise BenchError(f"no {count} line")
    if checks < fewest:
        raise BenchError(f"{checks} {count}, fewer than {fewest}")
    if value > checks:
        raise BenchError(f"{figure} {value} exceeds its {checks} checks")
    return value, checks


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} stopped after {RUN_SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not on PATH")
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        folder = Path(base)
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (ROOT / "build").mkdir(exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="seq-", dir=ROOT / "build"))
    figures = {}
    for bench, figure, count, fewest, message in BENCHES:
        source = ROOT / "tb" / f"{bench}.sv"
        binary = folder / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(source), str(RTL)], folder,
            f"{bench}.compile.log")
        output = run(["vvp", "-n", str(binary)], folder, f"{bench}.log")
        value, checks = parse(output, figure, count, fewest, message)
        for line in output.splitlines():
            if line.startswith(message):
                print(line, file=sys.stderr)
        print(f"{bench}: {checks} checks", file=sys.stderr)
        figures[figure] = value
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        sys.exit(1)
