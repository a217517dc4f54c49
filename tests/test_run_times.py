import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from run_times import run_times, table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def run(folder, name, start, seconds):
    """A run folder whose netlist was written at start and whose last file at start + seconds."""
    path = folder / name
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("*")
    (path / "run.log").write_text("*")
    os.utime(path / "cells.spice", (start, start))
    os.utime(path / "run.log", (start + seconds, start + seconds))


def test_times_per_corner_and_the_sums(tmp_path):
    base = 1.7e9
    run(tmp_path, "loop/tt", base, 900)
    run(tmp_path, "loop/ss_cold", base + 10, 840)
    run(tmp_path, "loop/ff_hot", base + 20, 30)
    # two temperature ends: the longer is shown, in either order of their folders
    run(tmp_path, "critpath/tt_temp_-40", base + 5, 20)
    run(tmp_path, "critpath/tt_temp_125", base + 5, 45)
    run(tmp_path, "critpath/ss_cold_temp_-40", base + 5, 50)
    run(tmp_path, "critpath/ss_cold_temp_125", base + 5, 15)
    lines = table(run_times(tmp_path))
    text = "\n".join(lines)
    assert "| loop | 15.0 min | 14.0 min | 30 s | 29.5 min |" in text
    assert "| critpath | 45 s (longest of 2) | 50 s (longest of 2) | - | 2.2 min |" in text
    assert "Sum of all bench run times: 31.7 min, leaving out 0 stopped runs." in text
    # from the first start (base) to the last end (tt's loop at base + 900)
    assert "Whole run, first start to last end: 15.0 min." in text


def test_a_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "run_times.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no run folders" in done.stderr


def test_an_empty_run_folder_fails(tmp_path):
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_a_folder_of_no_corner_fails(tmp_path):
    run(tmp_path, "loop/typical", 1.7e9, 10)
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_two_configurations_in_one_table(tmp_path):
    from run_times import gathered
    base = 1.7e9
    run(tmp_path / "goava" / "spec", "loop/tt", base, 600)
    run(tmp_path / "goava" / "spec", "critpath/tt", base, 20)
    run(tmp_path / "core" / "spec", "critpath/tt", base + 600, 40)
    found = gathered([tmp_path / "goava" / "spec", tmp_path / "core" / "spec"])
    assert set(found) == {"loop", "critpath", "critpath (core)"}
    text = "\n".join(table(found))
    assert "| critpath (core) | 40 s | - | - | 40 s |" in text
    assert "Sum of all bench run times: 11.0 min, leaving out 0 stopped runs." in text
    assert "Whole run, first start to last end: 10.7 min." in text


def test_one_missing_configuration_fails(tmp_path):
    from run_times import gathered
    run(tmp_path / "goava" / "spec", "loop/tt", 1.7e9, 600)
    with pytest.raises(ValueError):
        gathered([tmp_path / "goava" / "spec", tmp_path / "core" / "spec"])


def test_a_run_that_printed_nothing_is_shown_stopped(tmp_path):
    base = 1.7e9
    run(tmp_path, "loop/tt", base, 900)
    stopped = tmp_path / "loop" / "ss_cold"
    stopped.mkdir()
    (stopped / "cells.spice").write_text("*")
    (stopped / "command.log").write_text("")
    run(tmp_path, "loop/ss_cold_sample_1", base, 60)
    text = "\n".join(table(run_times(tmp_path)))
    assert "| loop | 15.0 min | stopped (1 of 2) | - | 16.0 min |" in text
    assert "leaving out 1 stopped runs." in text
