import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from goava.records import RecordError  # noqa: E402

HEADER = """* run at ss, 1.62 V, -40 C, res high, cap high
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/continuous/models_capacitors.spice
.include /kit/corners/ss.spice
.include /kit/corners/ss/specialized_cells.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.option seed=4
.temp -40
.param vdd=1.62
"""


def test_nominal_header_puts_r_and_c_at_typical_and_27_c():
    text = loop.nominal_header(HEADER)
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text and "res_typical__cap_typical__lin.spice" in text
    assert "_high" not in text
    assert "parameters_fet_tt.spice" in text and "corners/tt.spice" in text
    assert "corners/tt/specialized_cells.spice" in text
    assert not any("ss" in line for line in text.splitlines() if line.startswith(".include"))
    assert ".temp -40" not in text and text.rstrip().endswith(".temp 27")
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text


def test_replica_header_keeps_the_corner_without_mismatch():
    text = loop.replica_header(HEADER)
    assert "parameters_res_high.spice" in text and ".temp -40" in text
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text


def test_a_header_without_the_rc_files_fails():
    with pytest.raises(RecordError):
        loop.nominal_header(HEADER.replace("parameters_cap_high.spice", "other.spice"))
    with pytest.raises(RecordError):
        loop.replica_header(HEADER.replace(".param MC_MM_SWITCH=1\n", ""))


def test_ports_are_read_from_the_subckt_line(tmp_path):
    path = tmp_path / "goava.sp"
    path.write_text("* top\n.subckt goava vdd vss inp inn rc_trim1 rc_trim0\n+ dclk valid tm rcmon\nx1 a b c\n.ends\n")
    ports = loop.goava_ports(path)
    assert ports == ["vdd", "vss", "inp", "inn", "rc_trim1", "rc_trim0", "dclk", "valid", "tm", "rcmon"]
    assert loop.port_nets(ports) == ["vdd", "0", "inp", "inn", "t1", "t0", "dclk", "valid", "tm", "rcmon"]


def test_an_unknown_port_or_no_top_fails(tmp_path):
    with pytest.raises(RecordError):
        loop.port_nets(["vdd", "vss", "rc_trim0", "spare"])
    with pytest.raises(RecordError):
        loop.port_nets(["vdd", "vss", "inp"])
    path = tmp_path / "goava.sp"
    path.write_text("* top\n.subckt other a b\n.ends\n")
    with pytest.raises(RecordError):
        loop.goava_ports(path)


def test_trim_code_sets_its_bits():
    lines = loop.trim_sources(["rc_trim4", "rc_trim3", "rc_trim2", "rc_trim1", "rc_trim0", "tm"], 13).splitlines()
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vt")}
    # 13 = 01101
    assert levels == {"vt4": "0", "vt3": "{vdd}", "vt2": "{vdd}", "vt1": "0", "vt0": "{vdd}", "vtm": "0"}


def test_guide_misses_count_long_steps_after_edges():
    time = np.concatenate([np.arange(0, 1e-9, 10e-12), np.arange(1e-9, 2e-9, 50e-12), np.arange(2e-9, 3e-9, 5e-12)])
    # an edge in the 10 ps part, one in the 50 ps part, one in the 5 ps part
    misses, longest = loop.guide_misses(time, [0.2e-9, 1.3e-9, 2.3e-9])
    assert misses == 1 and longest == pytest.approx(50e-12)
    # an edge 0.25 ns before the coarse part reaches into it
    assert loop.guide_misses(time, [0.75e-9])[0] == 1
    assert loop.guide_misses(time, [0.65e-9])[0] == 0


def test_longest_step_over_the_power_down_window():
    time = np.concatenate([np.arange(0, 1e-9, 1e-9 / 8), np.arange(1e-9, 2e-9, 16e-12), np.arange(2e-9, 4e-9, 0.5e-9)])
    assert loop.longest_step(time, 1.0e-9, 1.9e-9) == pytest.approx(16e-12)
    # a window that starts inside a coarse step takes that step in
    assert loop.longest_step(time, 0.95e-9, 1.9e-9) == pytest.approx(125e-12)
    # and one that ends inside one
    assert loop.longest_step(time, 1.5e-9, 2.2e-9) == pytest.approx(0.5e-9)
    with pytest.raises(RecordError):
        loop.longest_step(time, 5e-9, 6e-9)


def test_the_deck_holds_no_breakpoint_oscillator_and_one_thread():
    text = loop.deck("header.spice", "cells.spice", 1.8, 15)
    assert "triangle" not in text
    assert "set num_threads=1" in text
    # both guides follow a sine and a cosine, gated
    assert text.count("* time)") == 4
    # the power-down window is two clock periods that end at pd's fall
    assert f"pwl(0 0 {loop.PD_READ} 0 {loop.PD_READ + 100e-12} 1 {loop.PD_FALL} 1" in text
    assert loop.PD_FALL - (loop.PD_READ + 100e-12) == pytest.approx(2 * loop.CLOCK)


def test_steps_in_counts_points_per_span():
    time = np.arange(0, 10e-9, 1e-9)
    assert loop.steps_in(time, [(0.5e-9, 3.5e-9), (8.5e-9, 20e-9), (20e-9, 30e-9)]) == [3, 1, 0]


def test_an_extracted_core_takes_flat_node_names_and_no_core_levels(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt core vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    text = loop.deck("header.spice", str(cells), 1.8, 15)
    assert "v(xdut.xcore.xqb_gp1)" in text and "xqb.gp1" not in text
    assert "v(xdut.xcore.sbp)" in text
    assert "blocks/core.sp" not in text and "blocks/quant.sp" not in text and "blocks/goava.sp" in text
    # the schematic core: the hierarchy's names and the levels
    cells.write_text("* cells\n.subckt summer vdd vss\n.ends\n")
    text = loop.deck("header.spice", str(cells), 1.8, 15)
    assert "v(xdut.xcore.xqb.gp1)" in text and "blocks/core.sp" in text
