"""Prints the README's results tables from a sign-off run's values.

    python3 doc/results.py RUN_LABEL [BUILD_DIR]

Reads BUILD_DIR/signoff/core/spec/values.csv and BUILD_DIR/signoff/goava/spec/values.csv (BUILD_DIR is
build/ by default), the rows of signoff/core.toml and signoff/goava.toml with the files they include, and
signoff/pending. The first table holds the specification's rows (the locked limits files), the second the
project's own block rows. Each row gives its worst figure over the run, where it fell, the netlist it
came from (schematic, extracted, model, RTL or routed) and RUN_LABEL as its run. A
row with no value is shown with the reason that signoff/pending gives for it.
"""

import csv
import fnmatch
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("core", "goava")

# What a row's figure is, where its bench measures less than the row's name says; printed under
# the table, and the row's status points to it.
NOTES = {
    "stability_summer": "the stability deck (benches/stability/summer.sp) breaks the loop at the "
    "0.9 kohm resistor xga (xgc) and drives the amplifier's gate from an ideal source through 1 F, so "
    "the source follower's output drives neither the resistor nor the amplifier's input; that pole is "
    "missing from the loop gain, and the figure overstates the summer's phase margin.",
    "rcmon_trim": "the figure is the kit's R*C with int1's own plates (its fixed plate and unit plates, of "
    "which rcmon's replica holds five copies) at the chosen code, times the design's in-place factor "
    "(goava.trim.IN_PLACE, 1.038: the op-amps' finite bandwidth adds about 2% to int1's R*C and 3.6% "
    "to int2's at tt), against the aim. The sndr bench fits each integrator's own R*C in place: at "
    "27 C, hand runs of 2026-12-22 put both within 1% of the aim at tt, ss_cold, ff_hot and ff with "
    "R and C high, and 0.9 to 1.3% low at ss with R and C low, where the array ends (code 31).",
}

# benches whose figure is not the netlist's own
SOURCES = {"sndr": "model, on block runs of the schematic", "seq": "RTL", "flow": "routed"}
# the netlist a bench runs, for a row that has no figure in the run (the run names none)
UNMEASURED = {"loop": "schematic, with the extracted core (no figure)"}


def pending():
    found = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


def rows_of(config):
    """(spec, locked) for each row of a configuration, in file order: included files first."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += [(spec, True) for spec in tomllib.loads((ROOT / include).read_text()).get("spec", [])]
    rows += [(spec, False) for spec in data.get("spec", [])]
    no_corner = {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}
    return rows, no_corner


def values_of(build, config):
    path = build / "signoff" / config / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"results: no values at {path}; run the sign-off first")
    figures = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            figures.setdefault(row["row"], []).append(row)
    return figures


def line(config, spec, found, open_items, run, no_corner):
    name = spec["name"]
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g} {unit}".strip())
    if "max" in spec:
        parts.append(f"at most {spec['max']:g} {unit}".strip())
    limit = " and ".join(parts) + (" (stretch)" if "stretch" in spec else "")
    key = f"{config}:spec:{name}"
    # a pending key may hold * in its name and item
    key = next((row for row in open_items if row == key), None) or next(
        (row for row in open_items if "*" in row and fnmatch.fnmatchcase(key, row)), key)
    if not found:
        reason = open_items.get(key, "no value and no open item")
        if "stretch" in spec and key not in open_items:
            reason = "stretch row, not binding, no value yet"
        bench = spec["figure"].split(".")[0]
        source = SOURCES.get(bench) or ("model" if bench in no_corner else
                                        UNMEASURED.get(bench, "schematic (no figure)"))
        return f"| {name} | {limit} | none | | {source} | {run}, {config}.toml | open: {reason} |"
    numbers = [float(row["value"]) for row in found]
    if "min" in spec and "max" in spec:
        # the figure nearest to breaking either bound
        worst = min(numbers, key=lambda value: min(value - spec["min"], spec["max"] - value))
    else:
        worst = min(numbers) if "min" in spec else max(numbers)
    where = found[numbers.index(worst)]["where"]
    source = {"layout": "extracted"}.get(found[0]["netlist"], found[0]["netlist"])
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        source = SOURCES[bench]
    elif bench in no_corner:
        source = "model"
    met = ("min" not in spec or worst >= spec["min"]) and ("max" not in spec or worst <= spec["max"])
    if "stretch" in spec:
        status = "stretch reached" if met else "stretch, not reached (not binding)"
    else:
        status = "met" if met else ("unmet, listed" if key in open_items else "unmet")
    if name in NOTES:
        status += " (note below)"
    return f"| {name} | {limit} | {worst:.4g} {unit} | {where} | {source} | {run}, {config}.toml | {status} |"


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 doc/results.py RUN_LABEL [BUILD_DIR]")
    run = sys.argv[1]
    build = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build"
    open_items = pending()
    tables = {True: [], False: []}
    for config in CONFIGS:
        rows, no_corner = rows_of(config)
        figures = values_of(build, config)
        for spec, locked in rows:
            tables[locked].append(line(config, spec, figures.get(spec["name"], []), open_items, run,
                                       no_corner))
    head = ["| row | limit | figure | where | from | run | status |", "|---|---|---|---|---|---|---|"]
    for locked, title in ((True, "Rows of the specification:"), (False, "The project's own block rows:")):
        print(("" if locked else "\n") + title + "\n")
        print("\n".join(head + tables[locked]))
        noted = [name for name in NOTES if any(row.startswith(f"| {name} |") for row in tables[locked])]
        if noted:
            print("\nNotes on these rows:\n")
            print("\n".join(f"- {name}: {NOTES[name]}" for name in noted))


if __name__ == "__main__":
    main()
