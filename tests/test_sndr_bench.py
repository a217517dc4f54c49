import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sndr  # noqa: E402

TAU = 25e-9
FREQUENCY = np.geomspace(1e5, 1e7, 9)


def response(scale=1.03, leak=2e-3, lag_ns=0.6, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return 1 / ((s * TAU * scale + leak) * (1 + s * lag_ns * 1e-9))


# transfer fit

def test_fit_returns_known_values():
    scale, leak, lag, residual = sndr.fit_transfer(FREQUENCY, response(), TAU)
    assert scale == pytest.approx(1.03, rel=0.01)
    assert leak == pytest.approx(2e-3, rel=0.01)
    assert lag == pytest.approx(0.6, rel=0.01)
    assert residual < 1e-6


@pytest.mark.parametrize("scale, leak, lag", [(0.9, 5e-4, 0.2), (1.12, 8e-3, 1.5), (1.0, 0.0, 0.0)])
def test_fit_follows_each_parameter(scale, leak, lag):
    found = sndr.fit_transfer(FREQUENCY, response(scale, leak, lag), TAU)
    assert found[0] == pytest.approx(scale, rel=0.01)
    assert found[1] == pytest.approx(leak, rel=0.01, abs=1e-6)
    assert found[2] == pytest.approx(lag, rel=0.01, abs=1e-3)


def test_fit_scales_with_the_nominal_tau():
    scale = sndr.fit_transfer(FREQUENCY, response(), TAU * 0.8)[0]
    assert scale == pytest.approx(1.03 / 0.8, rel=0.01)


def test_fit_refuses_r_c_off_by_a_factor_of_two():
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY, response(), TAU / 2)
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY, response(), TAU * 2)


def test_fit_refuses_swapped_frequencies():
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY[::-1], response(), TAU)


def test_fit_refuses_two_swapped_points():
    frequency = FREQUENCY.copy()
    frequency[[2, 6]] = frequency[[6, 2]]
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(frequency, response(), TAU)


def test_fit_refuses_a_sign_flip():
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY, -response(), TAU)


def test_fit_refuses_a_conjugate():
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY, np.conj(response()), TAU)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_fit_refuses_a_point_that_is_not_finite(bad):
    data = response()
    data[4] = bad
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY, data, TAU)


def test_fit_refuses_too_few_points():
    with pytest.raises(sndr.BenchError):
        sndr.fit_transfer(FREQUENCY[:3], response()[:3], TAU)


# figures from a deck's log

LOG = """Circuit: * sndr integ
r_unit_ohm = 39437.2
psrr1_db = 61.5
Note: Simulation executed from .control section
"""


def test_figures_reads_each_named_line():
    assert sndr.figures(LOG, ["r_unit_ohm", "psrr1_db"]) == {"r_unit_ohm": 39437.2, "psrr1_db": 61.5}


def test_figures_refuses_a_missing_line():
    with pytest.raises(sndr.BenchError):
        sndr.figures(LOG, ["r_unit_ohm", "noise_nv_rthz"])


@pytest.mark.parametrize("line", ["psrr1_db = ", "psrr1_db = nan", "psrr1_db = 61.5.2", "psrr1_db = inf",
                                  "psrr1_db = 61.5 dB"])
def test_figures_refuses_a_garbled_line(line):
    with pytest.raises(sndr.BenchError):
        sndr.figures(LOG.replace("psrr1_db = 61.5", line), ["psrr1_db"])


def test_figures_refuses_a_repeated_line():
    with pytest.raises(sndr.BenchError):
        sndr.figures(LOG + "psrr1_db = 62.0\n", ["psrr1_db"])


# DAC levels from unit charges

NOMINAL_FC = {"b1": 76.9, "t1": 77.5, "b2": 77.8, "t2": 58.5}


def charges(dac, a=1.0, b=1.0, join=1.0, leave=1.0, unswapped_first=True):
    """Unit charges (outp, outn) in fC for windows +1, -1, 0, 0 around a period of 2 Ts.

    Outside the window (1, 0): a on outp, b on outn. join scales b's charge while it joins outp on +1, leave
    a's while it is off outp on -1.
    """
    unit = NOMINAL_FC[dac]
    qa, qb = a * unit, b * unit
    first, second = ((qa * 2, 0.0), (0.0, qb * 2)), ((qa, qa), (qb, qb))
    if not unswapped_first:
        first, second = second, first
    plus = ((qa * 2, 0.0), (qb * join, qb * (2 - join)))
    minus = ((qa * (2 - leave), qa * leave), (0.0, qb * 2))
    windows = (plus, minus, first, second)
    return {f"{dac}a": [w[0] for w in windows], f"{dac}b": [w[1] for w in windows]}


def all_charges(**changes):
    table = {}
    for dac in sndr.DACS:
        table.update(charges(dac, **changes.get(dac, {})))
    return table


def test_ideal_units_give_unit_levels():
    levels = sndr.dac_levels(all_charges(), NOMINAL_FC, 1.0)
    for dac in sndr.DACS:
        assert levels[dac] == pytest.approx((1.0, 1.0, 0.0), abs=1e-12)


def test_joining_and_leaving_charges_set_plus_and_minus_apart():
    levels = sndr.dac_levels(all_charges(t1={"join": 1.02, "leave": 0.99}), NOMINAL_FC, 1.0)
    plus, minus, zero = levels["t1"]
    # the moving unit's window charge counts twice in the difference: once joining one side, once leaving the other
    assert plus == pytest.approx(1.02, abs=1e-9)
    assert minus == pytest.approx(0.99, abs=1e-9)
    assert zero == pytest.approx(0.0, abs=1e-9)
    assert levels["b1"] == pytest.approx((1.0, 1.0, 0.0), abs=1e-12)


def test_unit_mismatch_gives_the_zero_residual_with_unit_a_on_outp():
    for first in (True, False):
        levels = sndr.dac_levels(all_charges(b2={"a": 1.01, "b": 0.99, "unswapped_first": first}), NOMINAL_FC, 1.0)
        assert levels["b2"] == pytest.approx((1.0, 1.0, 0.01), abs=1e-9)
    levels = sndr.dac_levels(all_charges(b2={"a": 0.99, "b": 1.01}), NOMINAL_FC, 1.0)
    assert levels["b2"][2] == pytest.approx(-0.01, abs=1e-9)


def test_levels_are_taken_against_the_kit_r():
    # units 10% low with the kit's R 10% high: the coefficient, charge over R*C, is on nominal
    levels = sndr.dac_levels(all_charges(t2={"a": 1 / 1.1, "b": 1 / 1.1}), NOMINAL_FC, 1.1)
    assert levels["t2"] == pytest.approx((1.0, 1.0, 0.0), abs=1e-9)


def test_levels_refuse_a_missing_window():
    table = all_charges()
    table["t1b"] = table["t1b"][:3]
    with pytest.raises(sndr.BenchError):
        sndr.dac_levels(table, NOMINAL_FC, 1.0)


def test_levels_refuse_outp_and_outn_swapped():
    table = {unit: [(n, p) for p, n in windows] for unit, windows in all_charges().items()}
    with pytest.raises(sndr.BenchError):
        sndr.dac_levels(table, NOMINAL_FC, 1.0)


def test_code_spans_take_plus_less_minus():
    spans = sndr.code_spans(sndr.dac_charges(flat(all_charges(b1={"join": 1.02})), (1, 2)))
    assert spans["b1"] == pytest.approx(2 * NOMINAL_FC["b1"] * 2.02)
    assert spans["t2"] == pytest.approx(2 * NOMINAL_FC["t2"] * 2)


def test_code_spans_refuse_plus_and_minus_swapped():
    with pytest.raises(sndr.BenchError):
        sndr.code_spans(sndr.dac_charges(flat(all_charges()), (2, 1)))


def test_dac_charges_refuse_a_missing_figure():
    values = flat(all_charges())
    del values["qn_t1b_3"]
    with pytest.raises(KeyError):
        sndr.dac_charges(values, (1, 2, 3, 4))


def flat(table):
    """The deck's figures for windows 1 to 4 from a table of unit charges."""
    return {f"q{side}_{unit}_{k + 1}": pair[index] for unit, windows in table.items()
            for k, pair in enumerate(windows) for index, side in enumerate("pn")}


def test_supply_sensitivity_per_volt_with_its_sign():
    spans = {dac: 100.0 for dac in sndr.DACS}
    stepped = dict(spans, b1=100.1, t1=99.95)
    per, mean = sndr.supply_sensitivity(spans, stepped, 0.045)
    assert per["b1"] == pytest.approx(0.001 / 0.045)
    assert per["t1"] == pytest.approx(-0.0005 / 0.045)
    assert mean == pytest.approx((0.001 - 0.0005) / 0.045 / 4)
    per_down, _ = sndr.supply_sensitivity(spans, stepped, -0.045)
    assert per_down["b1"] == pytest.approx(-per["b1"])


def test_supply_sensitivity_refuses_no_step():
    spans = {dac: 100.0 for dac in sndr.DACS}
    with pytest.raises(sndr.BenchError):
        sndr.supply_sensitivity(spans, spans, 0.0)


# step control at the comparator clocks

def clock_record(step_after_edge):
    """A 10 ns clock rising at 1 and 11 ns, with steps of step_after_edge[k] for 0.5 ns after edge k."""
    times = [0.0]
    for edge, step in zip((1e-9, 11e-9), step_after_edge):
        times += list(np.arange(times[-1] + 0.2e-9, edge - 0.05e-9, 0.2e-9))
        times += list(np.arange(edge - 0.05e-9, edge + 0.5e-9, step))
    times += list(np.arange(times[-1] + 0.2e-9, 20e-9, 0.2e-9))
    time = np.array(times)
    phase = time % 10e-9
    return time, np.where((phase >= 1e-9) & (phase < 6e-9), 1.8, 0.0)


def test_longest_steps_after_each_edge():
    longest = sndr.longest_steps(*clock_record((8e-12, 20e-12)), 0.9)
    assert longest == pytest.approx([8e-12, 20e-12], rel=0.01)


def test_longest_steps_in_the_other_order():
    longest = sndr.longest_steps(*clock_record((20e-12, 8e-12)), 0.9)
    assert longest == pytest.approx([20e-12, 8e-12], rel=0.01)


def test_longest_steps_refuses_a_clock_that_never_rises():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(sndr.BenchError):
        sndr.longest_steps(time, np.zeros_like(time), 0.9)


def test_read_steps_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(sndr.BenchError):
        sndr.read_steps(tmp_path / "steps_0")
    (tmp_path / "steps_1").write_text("0 0\n1e-9 garbled\n")
    with pytest.raises(sndr.BenchError):
        sndr.read_steps(tmp_path / "steps_1")
    (tmp_path / "steps_2").write_text("0 0 1\n1e-9 0.9 1\n")
    with pytest.raises(sndr.BenchError):
        sndr.read_steps(tmp_path / "steps_2")


# parameters read back from the printed figures

PRINTED = {"int1_rc_scale": 0.99, "int2_rc_scale": 1.04, "int1_leak": 1.2e-3, "int2_leak": 2.1e-3,
           "int1_lag_ns": 0.57, "int2_lag_ns": 0.67, "dac_supply_per_v": -0.01, "psrr1_db": 72.0,
           "jitter_ps": 0.5, "noise_nv_rthz": 157.0,
           "offset_b_low": 0.03, "offset_b_high": -0.05, "offset_t_low": 0.08, "offset_t_high": -0.02}
for _key, _levels in {"b1": (0.98, 0.97, 0.001), "t1": (0.99, 0.995, -0.002), "b2": (1.0, 1.01, 0.0),
                      "t2": (1.02, 1.0, 0.003)}.items():
    PRINTED.update(dict(zip((f"dac_{_key}_plus", f"dac_{_key}_minus", f"dac_{_key}_zero"), _levels)))


def test_parameters_read_back_each_figure_in_its_place():
    params = sndr.parameters(PRINTED)
    assert params.rc_scale == (0.99, 1.04)
    assert params.lag_ns == (0.57, 0.67)
    assert params.dac["t1"] == (0.99, 0.995, -0.002)
    assert params.thresholds["b"] == pytest.approx((-0.47, 0.45))
    assert params.thresholds["t"] == pytest.approx((-0.42, 0.48))
    assert params.noise_v_rthz == pytest.approx(157e-9)
    assert params.ripple_mv == 30.0


def test_parameters_fail_on_a_missing_figure():
    printed = dict(PRINTED)
    del printed["dac_b2_zero"]
    with pytest.raises(sndr.BenchError):
        sndr.parameters(printed)


def test_parameters_fail_on_a_garbled_figure():
    with pytest.raises(ValueError):
        sndr.parameters(dict(PRINTED, int2_lag_ns=math.nan))


# the rc_fit figures (--integrators)

def test_fit_figures_give_int2_over_int1_in_both_orders():
    fits = [(1.02, 1e-3, 0.5, 1e-4), (0.96, 2e-3, 0.6, 2e-4)]
    printed = sndr.fit_figures(14, {"r_unit_ohm": sndr.R_UNIT_OHM * 1.05}, fits)
    assert printed["rc_int2_over_int1"] == pytest.approx(0.96 / 1.02)
    assert printed["r_kit_ratio"] == pytest.approx(1.05)
    assert printed["int1_rc_scale"] == 1.02 and printed["int2_rc_scale"] == 0.96
    assert printed["int2_fit_residual_pct"] == pytest.approx(0.02)
    swapped = sndr.fit_figures(14, {"r_unit_ohm": sndr.R_UNIT_OHM}, fits[::-1])
    assert swapped["rc_int2_over_int1"] == pytest.approx(1.02 / 0.96)


def test_show_refuses_a_figure_that_is_not_finite(capsys):
    with pytest.raises(SystemExit, match="not finite: rc_int2_over_int1"):
        sndr.show({"trim_code": 14, "rc_int2_over_int1": math.nan}, {})


@pytest.mark.parametrize("argv", [["--integrator"], ["--integrators", "x"], ["integrators"]])
def test_main_refuses_an_unknown_argument(argv):
    with pytest.raises(SystemExit, match="usage"):
        sndr.main(argv)
