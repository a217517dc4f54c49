"""Saturation margins of a block's transistors, read from an ngspice 'show' table.

A bench ends its operating point with

    set width=400
    show m : vds vgs vdsat vth id

and names this as its post command. Every MOSFET must have |vds| - |vdsat| of at least the bench's bound,
except those with an instance on their path matched by --skip (switches, logic and kit cells, by instance name).
It prints sat_margin_mv (the smallest margin, in mV) and sat_devices (how many were judged).
"""

import argparse
import fnmatch
import math
import os
import re
import sys
from pathlib import Path

FIELDS = ("vds", "vdsat")


class TableError(ValueError):
    pass


def read_tables(text):
    """{device: {field: value}} from every 'show' table in an ngspice log."""
    devices = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words[:1] == ["device"]:
            names = words[1:]
            if len(set(names)) < len(names) or set(names) & set(devices):
                raise TableError("ngspice cut device names short and two collide: use shorter instance names")
            index += 1
            while index < len(lines) and lines[index].split()[:1] and not lines[index].split()[0] in ("device",) \
                    and not lines[index].lstrip().startswith("BSIM"):
                row = lines[index].split()
                if row[0] != "model":
                    if len(row) != len(names) + 1:
                        raise TableError(f"row {row[0]} has {len(row) - 1} values for {len(names)} devices")
                    for name, value in zip(names, row[1:]):
                        try:
                            devices.setdefault(name, {})[row[0]] = float(value)
                        except ValueError:
                            raise TableError(f"{row[0]} of {name} is not a number: {value!r}") from None
                index += 1
            continue
        index += 1
    for name, values in devices.items():
        if missing := [field for field in FIELDS if field not in values]:
            raise TableError(f"{name} has no {', '.join(missing)}")
    return devices


def margins(devices, skip=()):
    """{device: margin in volts} for the devices not matched by the skip patterns."""
    judged = {}
    for name, values in devices.items():
        # m.x1.xl3.x0.msky130...: the instances on the path are x1, xl3 and x0
        path = name.split(".")[1:-1] or [name]
        if any(fnmatch.fnmatch(part, pattern) for part in path for pattern in skip) \
                or any(fnmatch.fnmatch(name, pattern) for pattern in skip):
            continue
        margin = abs(values["vds"]) - abs(values["vdsat"])
        if not math.isfinite(margin):
            raise TableError(f"{name} has no finite margin")
        judged[name] = margin
    return judged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", default=None, help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--skip", action="append", default=[], help="instance-name pattern not judged (repeatable)")
    args = parser.parse_args(argv)
    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    if not path.exists():
        sys.exit(f"satmargin: no log at {path}")
    try:
        judged = margins(read_tables(path.read_text(errors="replace")), args.skip)
    except TableError as error:
        sys.exit(f"satmargin: {error}")
    if not judged:
        sys.exit("satmargin: the log holds no device to judge (no 'show m' table, or every device skipped)")
    worst = min(judged, key=judged.get)
    print(f"smallest margin: {worst}")
    print(f"sat_margin_mv = {judged[worst] * 1000:.1f}")
    print(f"sat_devices = {len(judged)}")


if __name__ == "__main__":
    main()
