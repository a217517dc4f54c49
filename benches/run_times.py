"""Run time of each bench at each corner, from the run folders that signoff left.

    python3 benches/run_times.py [FOLDER ...]     default: build/signoff/goava/spec build/signoff/core/spec

A run's time is taken from its folder: from the netlist that signoff writes first to the last file written.
Where a corner has several runs (temperature ends, mismatch samples), the longest is given with their count.
A command bench's run whose command.log is empty printed nothing: it was stopped (a time-out) or crashed,
and its folder cannot tell how long it ran, so it is shown as stopped and counted apart below the table.
Below the table come the sum of all runs' times (the CPU time a one-core machine would need) and the
whole run's span, from the first run's start to the last run's end.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def stopped(run):
    """True for a command bench's run that printed nothing."""
    log = run / "command.log"
    return log.exists() and log.stat().st_size == 0


def span(run):
    """Start and end of one run folder, in seconds since the epoch; None for a stopped run."""
    if stopped(run):
        return None
    files = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
    if not files:
        raise ValueError(f"{run} holds no file")
    start = (run / "cells.spice").stat().st_mtime if (run / "cells.spice").exists() else min(files)
    return start, max(files)


def run_times(folder):
    """{bench: {corner: [(start, end), ...]}} for every run folder under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folders in {folder}")
    found = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = next((name for name in CORNERS if re.fullmatch(rf"{name}(_.*)?", run.name)), None)
            if corner is None:
                raise ValueError(f"{run}: a run folder of no known corner")
            runs.setdefault(corner, []).append(span(run))
        if runs:
            found[bench.name] = runs
    if not found:
        raise ValueError(f"no run folders in {folder}")
    return found


def shown(seconds):
    return f"{seconds / 60:.1f} min" if seconds >= 60 else f"{seconds:.0f} s"


def table(found):
    lines = ["| bench | " + " | ".join(CORNERS) + " | all runs |", "|---|" + "---|" * (len(CORNERS) + 1)]
    halted = 0
    for bench, runs in found.items():
        cells = []
        for corner in CORNERS:
            times = [pair[1] - pair[0] for pair in runs.get(corner, []) if pair is not None]
            count = sum(pair is None for pair in runs.get(corner, []))
            halted += count
            if count:
                cells.append(f"stopped ({count} of {len(runs[corner])})")
            elif not times:
                cells.append("-")
            elif len(times) == 1:
                cells.append(shown(times[0]))
            else:
                cells.append(f"{shown(max(times))} (longest of {len(times)})")
        total = sum(pair[1] - pair[0] for spans in runs.values() for pair in spans if pair is not None)
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {shown(total)} |")
    spans = [pair for runs in found.values() for pairs in runs.values() for pair in pairs if pair is not None]
    total = sum(end - start for start, end in spans)
    whole = max(end for _, end in spans) - min(start for start, _ in spans)
    lines += ["", f"Sum of all bench run times: {total / 60:.1f} min, leaving out {halted} stopped runs.",
              f"Whole run, first start to last end: {whole / 60:.1f} min."]
    return lines


def gathered(folders):
    """Runs of several configurations' folders in one table; a bench that two of them run is named with
    its configuration (the folder above spec)."""
    found = {}
    for folder in folders:
        for bench, runs in run_times(folder).items():
            name = bench if bench not in found else f"{bench} ({Path(folder).resolve().parent.name})"
            if name in found:
                raise ValueError(f"{folder}: bench {bench} is listed twice")
            found[name] = runs
    return found


def main():
    folders = sys.argv[1:] or ["build/signoff/goava/spec", "build/signoff/core/spec"]
    try:
        print("\n".join(table(gathered(folders))))
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
