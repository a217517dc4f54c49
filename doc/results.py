"""Prints the README's results table from a sign-off run's values (python3 doc/results.py).

Reads build/signoff/goava/spec/values.csv and the locked rows in signoff/goava.limits.toml; a row with no
value is shown with the reason that signoff/pending gives for it.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pending():
    found = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


def main():
    values = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/goava/spec/values.csv")
    if not values.exists():
        sys.exit(f"results: no values at {values}; run the sign-off first")
    figures = {}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            figures.setdefault(row["row"], []).append(row)
    rows = tomllib.loads((ROOT / "signoff/goava.limits.toml").read_text())["spec"]
    open_items = pending()
    print("| row | limit | figure | where | from | status |")
    print("|---|---|---|---|---|---|")
    for spec in rows:
        name = spec["name"]
        unit = spec.get("unit", "")
        limit = " and ".join(part for part in (f"at least {spec['min']:g} {unit}" if "min" in spec else "",
                                               f"at most {spec['max']:g} {unit}" if "max" in spec else "") if part)
        found = figures.get(name, [])
        if "stretch" in spec:
            limit += " (stretch)"
        if not found:
            bench = spec["figure"].split(".")[0]
            reason = open_items.get(f"goava:spec:{name}", f"not built yet: no {bench} bench").split(":")[0]
            print(f"| {name} | {limit} | none | | | open, {reason} |")
            continue
        numbers = [float(row["value"]) for row in found]
        worst = min(numbers) if "min" in spec else max(numbers)
        where = found[numbers.index(worst)]["where"]
        netlist = found[0]["netlist"]
        low_ok = "min" not in spec or worst >= spec["min"]
        high_ok = "max" not in spec or worst <= spec["max"]
        status = "met" if low_ok and high_ok else "unmet (listed)"
        if netlist == "schematic" and "extracted" in spec.get("about", ""):
            status += "; the row asks for the extracted core, which is not drawn yet"
        print(f"| {name} | {limit} | {worst:.4g} {unit} | {where} | {netlist} | {status} |")


if __name__ == "__main__":
    main()
