import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run import FlowError, antenna_count, count_drc, parse_results  # noqa: E402

NAMES = ["setup_slack", "hold_slack"]

DRC = """violation type: Short
	srcs: net12 net13
	bbox = ( 10.12, 20.4 ) - ( 10.3, 20.74 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 obs
	bbox = ( 1, 2 ) - ( 1.2, 2.14 ) on Layer met2
"""


def test_results():
    text = "OpenROAD 26Q2\nresult setup_slack 17.38\nresult hold_slack -0.0125\n[INFO] x\n"
    assert parse_results(text, NAMES) == {"setup_slack": 17.38, "hold_slack": -0.0125}


def test_missing_result_fails():
    with pytest.raises(FlowError, match="no result hold_slack"):
        parse_results("result setup_slack 17.38\n", NAMES)


@pytest.mark.parametrize("line", ["result hold_slack 0.1x", "result hold_slack", "result hold_slack 1 2"])
def test_garbled_result_fails(line):
    with pytest.raises(FlowError, match="unparsed"):
        parse_results(f"result setup_slack 17.38\n{line}\n", NAMES)


def test_unconstrained_slack_fails():
    # OpenSTA's slack with no timed path
    with pytest.raises(FlowError, match="no timed path"):
        parse_results("result setup_slack 1e+30\nresult hold_slack 0.5\n", NAMES)


def test_drc_count(tmp_path):
    (tmp_path / "drc.rpt").write_text(DRC)
    assert count_drc(tmp_path / "drc.rpt") == 2
    (tmp_path / "clean.rpt").write_text("")
    assert count_drc(tmp_path / "clean.rpt") == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing DRC report"):
        count_drc(tmp_path / "none.rpt")


def test_garbled_drc_report_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text(DRC + "3 violations\n")
    with pytest.raises(FlowError, match="unparsed"):
        count_drc(tmp_path / "drc.rpt")


def test_antennas_sum_nets_and_pins_of_the_last_check():
    log = ("[INFO ANT-0002] Found 9 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
           "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    assert antenna_count(log) == 5


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError, match="no antenna check"):
        antenna_count("[INFO ANT-0002] Found 0 net violations.\n")
