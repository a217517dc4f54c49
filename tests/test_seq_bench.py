import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from seq import BenchError, parse  # noqa: E402

MAIN = ("failures", "checks", 10000, "mismatch at ")
RESET = ("reset_unknowns", "reset checks", 300, "unknown at ")


def test_figure_and_checks():
    text = ("mismatch at 1012.500 ns (edge): int_rst 1 valid 0, model 0 0, pd 0 ready 1, 26 edges\n"
            "checks: 19679\nfailures = 3\n")
    assert parse(text, *MAIN) == (3, 19679)
    assert parse("reset checks: 420\nreset_unknowns = 0\n", *RESET) == (0, 420)


def test_missing_figure_line_fails():
    with pytest.raises(BenchError, match="no failures line"):
        parse("checks: 19679\n", *MAIN)


def test_missing_checks_line_fails():
    with pytest.raises(BenchError, match="no checks line"):
        parse("failures = 0\n", *MAIN)


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures = 0 0"])
def test_garbled_number_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        parse(f"checks: 19679\n{line}\n", *MAIN)


def test_unknown_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        parse("checks: 19679\nfailures = 0\nVCD info: dumpfile opened\n", *MAIN)


def test_too_few_checks_fail():
    with pytest.raises(BenchError, match="fewer than"):
        parse("checks: 12\nfailures = 0\n", *MAIN)


def test_figure_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse("checks: 19679\nfailures = 0\nfailures = 0\n", *MAIN)


def test_bench_on_the_rtl(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "seq.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]
