from pathlib import Path

import pytest

from goava.satmargin import TableError, margins, read_tables

CASE = Path(__file__).parent / "cases" / "show_two_inverters.log"


def test_margins_of_a_real_table():
    devices = read_tables(CASE.read_text())
    assert len(devices) == 4
    judged = margins(devices)
    # x1.xm1 is an nfet with vds 1.62652 and vdsat 0.0837457
    assert judged["m.x1.xm1.msky130_fd_p"] == pytest.approx(1.62652 - 0.0837457)
    # x2.xm1 sits in triode: vds 5.1 uV against vdsat 0.33 V
    assert min(judged, key=judged.get) == "m.x2.xm1.msky130_fd_p"


def test_pfet_margin_uses_magnitudes():
    text = "device m.x1.xm5.msky130_fd_p\n model x1.xm5:pshort_model.3\n vds -0.9\n vdsat -0.2\n"
    assert margins(read_tables(text))["m.x1.xm5.msky130_fd_p"] == pytest.approx(0.7)


def test_skip_patterns():
    judged = margins(read_tables(CASE.read_text()), skip=["xm1"])
    assert set(judged) == {"m.x1.xm2.msky130_fd_p", "m.x2.xm2.msky130_fd_p"}


def test_truncated_table_fails():
    lines = CASE.read_text().splitlines()
    cut = "\n".join(line for line in lines if not line.strip().startswith("vdsat"))
    with pytest.raises(TableError):
        read_tables(cut)


def test_garbled_value_fails():
    text = CASE.read_text().replace("0.166787", "0.16x787")
    with pytest.raises(TableError):
        read_tables(text)


def test_colliding_names_fail():
    text = "device m.x1.xm1.msky130_fd_p m.x1.xm1.msky130_fd_p\n vds 1 1\n vdsat 0.1 0.1\n"
    with pytest.raises(TableError):
        read_tables(text)


def test_skip_reaches_devices_inside_a_skipped_instance():
    text = ("device m.x1.xl3.x0.msky130_fd_p m.x1.xm4.msky130_fd_p\n"
            " vds 0.01 0.9\n vdsat 0.2 0.2\n")
    assert set(margins(read_tables(text), skip=["xl*"])) == {"m.x1.xm4.msky130_fd_p"}


def test_worst_device_in_either_order():
    first = "device m.x1.xm1.msky130_fd_p m.x1.xm2.msky130_fd_p\n vds 0.5 0.9\n vdsat 0.2 0.2\n"
    second = "device m.x1.xm2.msky130_fd_p m.x1.xm1.msky130_fd_p\n vds 0.9 0.5\n vdsat 0.2 0.2\n"
    for text in (first, second):
        judged = margins(read_tables(text))
        assert min(judged, key=judged.get) == "m.x1.xm1.msky130_fd_p"
        assert judged["m.x1.xm1.msky130_fd_p"] == pytest.approx(0.3)


def test_log_without_a_table_fails(tmp_path):
    import subprocess
    import sys
    log = tmp_path / "run.log"
    log.write_text("Note: no show table here\n")
    done = subprocess.run([sys.executable, "-m", "goava.satmargin", "--log", str(log)], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)
    assert done.returncode != 0 and "sat_margin_mv" not in done.stdout
