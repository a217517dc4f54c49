"""Runs bench sub-decks at the corner that signoff gives, and prints their figures.

Each deck is a plain ngspice deck without models or cells: the corner's header ($SIGNOFF_HEADER) and the
listed cells ($SIGNOFF_NETLIST) are put in front of it. A deck prints its own figures as 'name = number',
and may write loop gains with 'wrdata loopgain_NAME.txt lg' (lg a complex vector: the return ratio); for each
such file this prints pm_NAME in degrees and ugf_NAME_mhz. A failed simulation or measure exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from goava.phase import LoopGainError, phase_margin, read_wrdata  # noqa: E402

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|d_cosim failed")
FIGURE = re.compile(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def body(path):
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def ngspice(work, deck, label):
    """Run work/deck.sp in batch, keep its log as work/deck.log, and exit on any failure."""
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(work) / f"{deck}.log").write_text(log)
    if done.returncode or ERROR.search(log):
        line = ERROR.search(log)
        sys.exit(f"{label}: ngspice failed ({line.group(0) if line else 'exit ' + str(done.returncode)}); "
                 f"see {work}/{deck}.log")
    return log


def run(deck, header, netlist, folder):
    name = Path(deck).stem
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    text = f"* {name}\n.include {header}\n.include {netlist}\n{body(deck)}\n.end\n"
    (work / "run.sp").write_text(text)
    log = ngspice(work, "run", deck)
    figures = [(key, value) for key, value, *_ in FIGURE.findall(log)]
    for path in sorted(work.glob("loopgain_*.txt")):
        label = path.stem[len("loopgain_"):]
        try:
            margin, crossing = phase_margin(*read_wrdata(path))
        except LoopGainError as error:
            sys.exit(f"{deck}: {error}")
        figures += [(f"pm_{label}", f"{margin:.2f}"), (f"ugf_{label}_mhz", f"{crossing / 1e6:.2f}")]
    return figures


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if len(sys.argv) < 2:
        sys.exit("usage: run_decks.py DECK...")
    for deck in sys.argv[1:]:
        for key, value in run(deck, header, netlist, folder):
            print(f"{key} = {value}")


if __name__ == "__main__":
    main()
