"""Writes the SNDR error budget as a Markdown table: each error term's in-band power against the budget.

    python3 doc/error_budget.py [RUN ...] [--length N] [--output FILE]

RUN is a sign-off run's folder (build/signoff/goava, its spec/sndr folder, or one corner's folder) or a
log of the sndr bench, which prints term_NAME_dbfs = X for each term. Every command.log found must hold
every term once. With no RUN the model is run on PLAN below.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.errors import TERMS, Parameters, sndr_db, terms_dbfs  # noqa: E402

LEVEL_DBFS = -3.0

# Goava architecture, Budgets: SNDR at the worst end (model, 500 kHz, -3 dBFS, 2 MHz)
BUDGET = (
    ("integrators", -59.6, "ideal loop at R*C +5.6% (drift and trim step)"),
    ("thermal", -69.0, "thermal noise, .noise estimate at 125 C"),
    ("channel_mismatch", -70.0, "channel DAC mismatch, 2.5 sigma of 0.07%"),
    ("input_hd3", -75.0, "input-path HD3"),
    ("jitter", -76.5, "DAC jitter, two edges of 5 ps rms"),
    ("ripple_opamp1", -79.0, "ripple through op-amp 1 (55 dB)"),
    ("ripple_dac", -79.5, "ripple through the DAC charge (1 %/V)"),
    ("dac_levels", -80.0, "middle-level error after unit swapping"),
    ("thresholds", None, "comparator offsets, about 0.5 dB of SNDR"),
    ("quantization", None, "ideal loop at nominal R*C, for reference"),
)
BUDGET_SUM_DBFS = -58.5
BUDGET_SNDR_DB = 54.5
NOT_MODELLED = {"input_hd3"}
# terms that add to the loop's own noise; thresholds and quantization reshape it and are left out
ADDED = ("integrators", "thermal", "channel_mismatch", "jitter", "ripple_opamp1", "ripple_dac", "dac_levels")

# The plan's error sizes: R*C at the hot end, A0 50 dB, GBW 200 MHz with a feedback factor of 1, int1's
# DACs 0.175% apart with a 2.5 sigma zero residual, int2's 0.25% apart (one sigma), comparator offsets of
# one sigma (7.5 mV), 5 ps edges, the density that gives -69 dBFS, 30 mV of ripple at 1 MHz, a 55 dB
# PSRR and 1 %/V of DAC charge.
PLAN = Parameters(
    rc_scale=(1.056, 1.056),
    leak=(10 ** (-50 / 20), 10 ** (-50 / 20)),
    lag_ns=(0.8, 0.8),
    dac={"b1": (1.000875, 1.000875, 0.00124), "t1": (0.999125, 0.999125, -0.00124),
         "b2": (1.00125, 1.00125, 0.0), "t2": (0.99875, 0.99875, 0.0)},
    z_scale=1.0,
    thresholds={"b": (-0.45, 0.55), "t": (-0.55, 0.45)},
    dac_supply_per_v=0.01,
    psrr1_db=55.0,
    jitter_ps=5.0,
    noise_v_rthz=88.6e-9,
    ripple_mv=30.0,
    ripple_hz=1e6,
)

TERM_LINE = re.compile(r"^\s*term_(\w+?)_dbfs\s*=\s*(\S+)\s*$")
SNDR_LINE = re.compile(r"^\s*sndr_db\s*=\s*(\S+)\s*$")


class BudgetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: '{text}' is not a number") from None
    if math.isnan(value) or value == math.inf:
        raise BudgetError(f"{where}: {text} is not a power in dBFS")
    return value


def read_log(path):
    """The terms (and sndr_db, if printed) of one log of the sndr bench."""
    terms, sndr = {}, None
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{count}"
        if match := TERM_LINE.match(line):
            name = match.group(1)
            if name not in TERMS:
                raise BudgetError(f"{where}: unknown term '{name}'")
            if name in terms:
                raise BudgetError(f"{where}: term '{name}' printed twice")
            terms[name] = number(match.group(2), where)
        elif line.lstrip().startswith("term_"):
            raise BudgetError(f"{where}: unreadable term line '{line.strip()}'")
        elif match := SNDR_LINE.match(line):
            if sndr is not None:
                raise BudgetError(f"{where}: sndr_db printed twice")
            sndr = number(match.group(1), where)
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise BudgetError(f"{path}: no figure for {', '.join(missing)}")
    return terms, sndr


def read_runs(paths):
    """{where: (terms, sndr)} over every log under the given folders and files."""
    found = {}
    for path in map(Path, paths):
        if path.is_file():
            found[str(path)] = read_log(path)
            continue
        if not path.is_dir():
            raise BudgetError(f"{path}: no such file or folder")
        root = path / "spec" / "sndr" if (path / "spec" / "sndr").is_dir() else path
        logs = sorted(root.rglob("command.log"))
        if not logs:
            raise BudgetError(f"{root}: no command.log of the sndr bench")
        for log in logs:
            found[str(log.parent.relative_to(root)) if log.parent != root else root.name] = read_log(log)
    return found


def power_sum(values):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values if value > -math.inf))


def dbfs(value):
    return "none" if value == -math.inf else f"{value:.1f}"


def table(runs, command):
    names = list(runs)
    lines = [f"<!-- Generated by {command}; do not edit. -->", "",
             "| Term | Budget (dBFS) | Model (dBFS) | At | Margin (dB) | Budget row |",
             "|---|---|---|---|---|---|"]
    for name, budget, about in BUDGET:
        if name in NOT_MODELLED:
            lines.append(f"| {name} | {budget:.1f} | not modelled | | | {about} |")
            continue
        worst = max(names, key=lambda where: runs[where][0][name])
        value = runs[worst][0][name]
        margin = f"{budget - value:+.1f}" if budget is not None and value > -math.inf else ""
        shown = "" if budget is None else f"{budget:.1f}"
        lines.append(f"| {name} | {shown} | {dbfs(value)} | {worst} | {margin} | {about} |")

    sums = {where: power_sum(runs[where][0][name] for name in ADDED) for where in names}
    worst = max(names, key=sums.get)
    lines.append(f"| sum of added terms | {BUDGET_SUM_DBFS:.1f} | {sums[worst]:.1f} | {worst} | "
                 f"{BUDGET_SUM_DBFS - sums[worst]:+.1f} | the budget's sum includes input-path HD3 |")
    lines.append(f"| SNDR from the sum (dB) | {LEVEL_DBFS - BUDGET_SUM_DBFS:.1f} | "
                 f"{LEVEL_DBFS - sums[worst]:.1f} | {worst} | | at {LEVEL_DBFS:g} dBFS |")
    measured = {where: sndr for where, (_, sndr) in runs.items() if sndr is not None}
    if measured:
        low = min(measured, key=measured.get)
        lines.append(f"| SNDR, every error at once (dB) | {BUDGET_SNDR_DB:.1f} | {measured[low]:.1f} | {low} | "
                     f"{measured[low] - BUDGET_SNDR_DB:+.1f} | after offsets and op-amp gain and GBW |")

    if len(names) > 1:
        lines += ["", "| Where | " + " | ".join(TERMS) + " | sndr_db |",
                  "|---|" + "---|" * (len(TERMS) + 1)]
        for where in names:
            terms, sndr = runs[where]
            cells = [dbfs(terms[name]) for name in TERMS] + ["" if sndr is None else f"{sndr:.1f}"]
            lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR error budget against the model or a sign-off run")
    parser.add_argument("runs", nargs="*", help="sign-off run folders or sndr bench logs")
    parser.add_argument("--length", type=int, default=2 ** 16, help="model record length (no RUN)")
    parser.add_argument("--output", help="write the table here instead of standard output")
    arguments = parser.parse_args(argv)
    command = "python3 doc/error_budget.py " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.runs:
            runs = read_runs(arguments.runs)
        else:
            # 2**16 samples: at 2**14 the jitter term spreads by 0.5 dB rms from seed to seed
            terms = terms_dbfs(PLAN, level_dbfs=LEVEL_DBFS, length=arguments.length)
            runs = {"model, PLAN": (terms, sndr_db(PLAN, level_dbfs=LEVEL_DBFS, length=arguments.length))}
    except (BudgetError, ValueError) as error:
        sys.exit(f"error_budget: {error}")
    text = table(runs, command.strip())
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
