"""Run time of each bench at each corner, from the run folders that signoff left (python3 benches/run_times.py).

A run's time is taken from its folder: from the netlist that signoff writes first to the last file written.
Where a corner has several runs (temperature ends, mismatch samples), the longest is given with their count.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/goava/spec")
    if not folder.is_dir():
        sys.exit(f"run_times: no run folders in {folder}")
    print("| bench | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        cells = []
        for corner in CORNERS:
            times = []
            for run in bench.iterdir():
                if run.is_dir() and re.fullmatch(rf"{corner}(_.*)?", run.name):
                    files = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
                    start = (run / "cells.spice").stat().st_mtime if (run / "cells.spice").exists() else min(files)
                    times.append(max(files) - start)
            if not times:
                cells.append("-")
            elif len(times) == 1:
                cells.append(f"{times[0] / 60:.1f} min" if times[0] >= 60 else f"{times[0]:.0f} s")
            else:
                longest = max(times)
                shown = f"{longest / 60:.1f} min" if longest >= 60 else f"{longest:.0f} s"
                cells.append(f"{shown} (longest of {len(times)})")
        print(f"| {bench.name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
