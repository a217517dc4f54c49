import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from goava.sndr import coherent_bin
from goava.sndr import sndr_db as record_sndr_db
from model import deadband
from model.derive import R_SOURCE, TS, components, derive
from model.errors import (RATE, SETTLE, TERMS, ParameterError, Parameters, band_power_dbfs, dc_error, quantizer,
                          simulate, sndr_db, terms_dbfs)
from model.loop import simulate as ideal_simulate

ROOT = Path(__file__).resolve().parent.parent
LOOP = derive()
LENGTH = 2 ** 14
BAND = 2e6
TONES_HZ = (300e3, 400e3, 500e3, 600e3, 700e3)
IDEAL_DAC = (1.0, 1.0, 0.0)
OFFSET = 5 / 150                   # 5 mV at the quantizer input, in code units


def dac(**levels):
    return {key: levels.get(key, IDEAL_DAC) for key in ("b1", "t1", "b2", "t2")}


def thresholds(b, t):
    return {"b": (-0.5 + b[0], 0.5 + b[1]), "t": (-0.5 + t[0], 0.5 + t[1])}


MEANS = {}


def mean_sndr(params):
    """SNDR averaged over five tones: a single tone's figure moves by about 0.5 dB from tone to tone."""
    key = repr(params)
    if key not in MEANS:
        MEANS[key] = float(np.mean([sndr_db(params, tone_hz=hz) for hz in TONES_HZ]))
    return MEANS[key]


def ideal_record(length=LENGTH):
    index, frequency = coherent_bin(length, RATE, 500e3)
    run = simulate(Parameters(), (length + SETTLE) // 2, amplitude=10 ** (-3 / 20), cycles_per_sample=index / length)
    return run.codes[SETTLE:SETTLE + length], frequency


# The ideal loop

def test_ideal_parameters_give_the_loop_of_model_loop():
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    blocks = (LENGTH + SETTLE) // 2
    reference = ideal_simulate(LOOP, blocks, amplitude=10 ** (-3 / 20), cycles_per_sample=index / LENGTH)
    expected = record_sndr_db(reference.codes[SETTLE:], RATE, frequency, BAND)
    run = simulate(Parameters(), blocks, amplitude=10 ** (-3 / 20), cycles_per_sample=index / LENGTH)
    assert np.array_equal(run.codes, reference.codes)
    assert sndr_db(Parameters()) == pytest.approx(expected, abs=0.01)
    assert 56.5 < expected < 58.5


def test_ideal_terms_are_quantization_alone():
    terms = terms_dbfs(Parameters())
    assert terms["quantization"] == pytest.approx(-3.0 - sndr_db(Parameters()), abs=0.1)
    assert terms["integrators"] == terms["thresholds"] == terms["quantization"]
    for name in ("dac_levels", "channel_mismatch", "jitter", "thermal", "ripple_opamp1", "ripple_dac"):
        assert terms[name] == -math.inf


# Integrators: known answers in an open loop

OPEN = dataclasses.replace(LOOP, k=0.0, g=0.0, k_in1=1.0, k_in2=1.0, b_b=np.zeros(2), b_t=np.zeros(2))


@pytest.mark.parametrize("rc_scale, leak", [((1.2, 0.9), (0.05, 0.02)), ((0.9, 1.2), (0.02, 0.05))])
def test_leak_and_rc_scale_of_each_integrator(rc_scale, leak):
    # 1/(s tau r + leak) with tau each integrator's own R*C: int1 R_in C1, int2 R_k C2
    nominal = components(LOOP)
    taus = ((nominal["r_in1_chip"] + R_SOURCE) * nominal["c1"], nominal["r_k"] * nominal["c2"])
    assert taus[0] == pytest.approx(2 * TS, rel=0.01)
    assert taus[1] == pytest.approx(1.25 * TS, rel=0.01)
    dc = 0.1
    run = simulate(Parameters(rc_scale=rc_scale, leak=leak), 40, dc=dc, loop=OPEN)
    seconds = 2 * TS * np.arange(40)
    for stage in range(2):
        pole = leak[stage] / (rc_scale[stage] * taus[stage])
        final = dc * taus[stage] / (TS * leak[stage])
        assert np.allclose(run.states[:, stage], final * (1 - np.exp(-pole * seconds)), rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("lag_ns", [(5.0, 2.5), (2.5, 5.0)])
def test_lag_between_op_amp_and_its_readers(lag_ns):
    dc = 0.1
    run = simulate(Parameters(lag_ns=lag_ns), 10, dc=dc, loop=OPEN)
    t = 2.0 * np.arange(10)
    for stage in range(2):
        lag = lag_ns[stage] * 1e-9 / TS
        assert np.allclose(run.states[:, stage], dc * t, rtol=1e-9)
        assert np.allclose(run.states[:, 2 + stage], dc * (t - lag * (1 - np.exp(-t / lag))), rtol=1e-9, atol=1e-12)


def test_summer_reads_the_lagged_node():
    run = simulate(Parameters(lag_ns=(1.0, 1.0)), 200, amplitude=0.7, cycles_per_sample=0.01)
    assert np.allclose(run.inputs[:, 0], LOOP.c_b * run.states[:, 3], atol=1e-12)
    assert not np.allclose(run.inputs[:, 0], LOOP.c_b * run.states[:, 1], atol=1e-3)


def test_rc_scale_costs_about_the_budget():
    # R*C +5.6%: -59.6 dBFS against the ideal loop's -60.2 (57.2 dB), 0.6 dB
    loss = mean_sndr(Parameters()) - mean_sndr(Parameters(rc_scale=(1.056, 1.056)))
    assert 0.2 < loss < 1.0
    assert terms_dbfs(Parameters(rc_scale=(1.056, 1.056)))["integrators"] == pytest.approx(-59.6, abs=0.7)


def test_rc_scale_low_or_doubled_costs_more():
    ideal = mean_sndr(Parameters())
    assert ideal - mean_sndr(Parameters(rc_scale=(0.944, 0.944))) > 1.2
    assert ideal - mean_sndr(Parameters(rc_scale=(1.112, 1.112))) > 1.5


def test_op_amp_gain_of_50_db_costs_little():
    leak = 10 ** (-50 / 20)
    change = mean_sndr(Parameters()) - mean_sndr(Parameters(leak=(leak, leak)))
    assert -0.5 < change < 0.5
    assert mean_sndr(Parameters()) - mean_sndr(Parameters(leak=(1 / 30, 1 / 30))) > 3.0


@pytest.mark.xfail(reason="the model gives 1.1 dB for A0 50 dB with a lag of 0.8 ns in both integrators "
                          "(1/(2 pi 200 MHz), feedback factor 1); int2's lag alone costs 1.0 dB, since the "
                          "derivation does not compensate the op-amps' excess delay", strict=True)
def test_op_amp_gain_and_bandwidth_cost_about_half_a_db():
    built = Parameters(leak=(10 ** -2.5, 10 ** -2.5), lag_ns=(0.8, 0.8))
    assert mean_sndr(Parameters()) - mean_sndr(built) < 0.75


# DAC levels, windows and ripple: the pulse weights

def test_dac_levels_per_code_with_alternating_zero():
    levels = dac(b1=(1.01, 0.98, 0.004), t1=(1.02, 0.97, -0.003), b2=(1.005, 0.995, 0.002), t2=(0.99, 1.03, 0.001))
    run = simulate(Parameters(dac=levels), 400, amplitude=0.7, cycles_per_sample=0.01)
    for column, key, codes in ((0, "b1", run.codes[0::2]), (1, "b2", run.codes[0::2]),
                               (2, "t1", run.codes[1::2]), (3, "t2", run.codes[1::2])):
        plus, minus, zero = levels[key]
        weights = run.weights[:, column]
        assert np.all(weights[codes == 1] == plus)
        assert np.all(weights[codes == -1] == -minus)
        zeros = weights[codes == 0]
        assert len(zeros) > 20
        assert np.allclose(zeros, zero * (-1.0) ** np.arange(len(zeros)))


def test_jitter_scales_each_window_by_its_edges():
    jitter_ps = 20.0
    run = simulate(Parameters(jitter_ps=jitter_ps), 4000, amplitude=0.7, cycles_per_sample=0.01)
    codes_b, codes_t = run.codes[0::2], run.codes[1::2]
    scale_b = run.weights[codes_b != 0, 0] / codes_b[codes_b != 0]
    scale_t = run.weights[codes_t != 0, 2] / codes_t[codes_t != 0]
    assert np.allclose(run.weights[codes_b != 0, 1] / codes_b[codes_b != 0], scale_b)
    expected = math.sqrt(2) * jitter_ps * 1e-12 / TS
    assert np.std(scale_b - 1) == pytest.approx(expected, rel=0.06)
    assert np.std(scale_t - 1) == pytest.approx(expected, rel=0.06)
    both = (codes_b != 0) & (codes_t != 0)
    assert abs(np.corrcoef(run.weights[both, 0] / codes_b[both], run.weights[both, 2] / codes_t[both])[0, 1]) < 0.1


def test_dac_charge_follows_vdd_at_each_pulse_centre():
    params = Parameters(ripple_mv=30.0, dac_supply_per_v=0.5, ripple_hz=1e6)
    run = simulate(params, 400, amplitude=0.7, cycles_per_sample=0.01)
    block = 2 * np.arange(400)
    for column, centre, codes in ((0, 1.0, run.codes[0::2]), (2, 1.5, run.codes[1::2])):
        vdd = 0.030 * np.sin(2 * np.pi * 1e6 * TS * (block + centre))
        active = codes != 0
        assert np.allclose(run.weights[active, column] / codes[active], 1 + 0.5 * vdd[active], rtol=0, atol=1e-12)


# Error terms against their known answers and the budget

def test_channel_mismatch_folds_the_noise_near_half_the_rate():
    # 0.175% between b1 and t1 moves (-1)^k v d/2 into the band
    codes, frequency = ideal_record()
    folded = band_power_dbfs(codes * (-1.0) ** np.arange(len(codes)) * 0.000875, frequency, BAND)
    high_b = terms_dbfs(Parameters(dac=dac(b1=(1.00175, 1.00175, 0.0))))["channel_mismatch"]
    high_t = terms_dbfs(Parameters(dac=dac(t1=(1.00175, 1.00175, 0.0))))["channel_mismatch"]
    doubled = terms_dbfs(Parameters(dac=dac(b1=(1.0035, 1.0035, 0.0))))["channel_mismatch"]
    assert high_b == pytest.approx(folded, abs=1.0)
    assert high_t == pytest.approx(folded, abs=1.0)
    assert doubled - high_b == pytest.approx(6.0, abs=1.0)


@pytest.mark.xfail(reason="the model gives -73.3 to -73.8 dBFS: the loop's output near fs/2 holds -12.0 dBFS "
                          "over 2 MHz, 3.2 dB under the white estimate (error variance 1/12, |NTF| = 4) that the "
                          "budget's figure assumes", strict=True)
def test_channel_mismatch_of_two_and_a_half_sigma_gives_the_budget():
    terms = terms_dbfs(Parameters(dac=dac(b1=(1.00175, 1.00175, 0.0))))
    assert terms["channel_mismatch"] == pytest.approx(-70.0, abs=1.5)


def test_channel_mismatch_term_adds_to_the_quantization_noise():
    params = Parameters(dac=dac(b1=(1.01, 1.01, 0.0)))
    terms = terms_dbfs(params)
    total = 10 * math.log10(10 ** (terms["quantization"] / 10) + 10 ** (terms["channel_mismatch"] / 10))
    assert sndr_db(params) == pytest.approx(-3.0 - total, abs=1.0)
    assert sndr_db(params) < sndr_db(Parameters()) - 2.0


def test_dac_levels_and_channels_are_told_apart():
    levels = terms_dbfs(Parameters(dac=dac(b1=(1.0017, 0.9983, 0.0), t1=(1.0017, 0.9983, 0.0))))
    assert levels["channel_mismatch"] < -100
    assert -76 < levels["dac_levels"] < -66
    channels = terms_dbfs(Parameters(dac=dac(b1=(1.00175, 1.00175, 0.0))))
    assert channels["dac_levels"] < -95


def test_jitter_of_5_ps_rms():
    # 2**16 samples: at 2**14 the term spreads by 0.5 dB rms over seeds, at 2**16 by 0.14 dB
    length = 2 ** 16
    codes, _ = ideal_record(length)
    sigma = math.sqrt(2) * 5e-12 / TS
    white = 10 * math.log10(np.mean(codes ** 2) * sigma ** 2 * (2 * BAND / RATE) / 0.5)
    term = terms_dbfs(Parameters(jitter_ps=5.0), length=length)["jitter"]
    assert term == pytest.approx(white, abs=1.0)
    assert term == pytest.approx(-76.5, abs=1.5)


def test_thermal_noise_density_over_the_band():
    density = 88.6e-9
    expected = 10 * math.log10((density / 0.5) ** 2 * BAND / 0.5)
    term = terms_dbfs(Parameters(noise_v_rthz=density))["thermal"]
    assert term == pytest.approx(expected, abs=0.7)
    assert term == pytest.approx(-69.0, abs=1.0)


def test_ripple_through_op_amp_1():
    tone = 0.030 / 10 ** (55 / 20) / 0.5
    term = terms_dbfs(Parameters(ripple_mv=30.0, psrr1_db=55.0))["ripple_opamp1"]
    assert term == pytest.approx(20 * math.log10(tone), abs=0.5)
    assert term == pytest.approx(-79.0, abs=1.5)
    assert terms_dbfs(Parameters(ripple_mv=30.0, psrr1_db=49.0))["ripple_opamp1"] - term == pytest.approx(6.0, abs=0.5)


def test_ripple_through_the_dac_charge():
    # the signal times 1 + 0.01 * 30 mV sin: a tone at 1.5 MHz, 0.3e-3 * 0.708 / 2 peak
    term = terms_dbfs(Parameters(ripple_mv=30.0, dac_supply_per_v=0.01))["ripple_dac"]
    assert term == pytest.approx(20 * math.log10(0.3e-3 * 10 ** (-3 / 20) / 2), abs=0.5)
    assert term == pytest.approx(-79.5, abs=1.5)


# Thresholds

def test_quantizer_uses_its_own_thresholds():
    decide = quantizer((-0.2, 0.6))
    assert [decide(y) for y in (0.59, 0.61, -0.19, -0.21)] == [0.0, 1.0, 0.0, -1.0]


@pytest.mark.parametrize("b, t", [((OFFSET, OFFSET), (-OFFSET, -OFFSET)), ((-OFFSET, -OFFSET), (OFFSET, OFFSET)),
                                  ((-OFFSET, OFFSET), (OFFSET, -OFFSET))])
def test_comparator_offsets_move_the_sndr_little(b, t):
    assert abs(mean_sndr(Parameters()) - mean_sndr(Parameters(thresholds=thresholds(b, t)))) < 1.0


def test_halved_thresholds_cost_much():
    halved = {"b": (-0.25, 0.25), "t": (-0.25, 0.25)}
    assert mean_sndr(Parameters()) - mean_sndr(Parameters(thresholds=halved)) > 3.0


def first_code(params, dc):
    codes = simulate(params, 400, dc=dc).codes
    index = np.flatnonzero(codes)
    return (int(index[0]), codes[index[0]]) if len(index) else None


def test_each_threshold_acts_on_its_own_side():
    # 0.005 FS from reset rings up to about 1.2 at the quantizers: over 0.5, under 1.5
    high, low = {"b": (-0.5, 1.5), "t": (-0.5, 1.5)}, {"b": (-1.5, 0.5), "t": (-1.5, 0.5)}
    first = first_code(Parameters(), 0.005)
    assert first[1] == 1.0
    assert first_code(Parameters(thresholds=low), 0.005) == first
    assert first_code(Parameters(thresholds=high), 0.005) is None
    assert dc_error(Parameters(thresholds=high), 0.005) == pytest.approx(-0.005)
    assert first_code(Parameters(thresholds=high), -0.005) == (first[0], -1.0)
    assert first_code(Parameters(thresholds=low), -0.005) is None


def test_dc_error_matches_the_dead_band_of_the_ideal_loop():
    params = Parameters(rc_scale=(deadband.TRIM_AIM, deadband.TRIM_AIM))
    for dc in (0.002, 0.25):
        assert dc_error(params, dc, deadband.SKIP, deadband.COUNT) == pytest.approx(
            deadband.mean_error(LOOP, dc), abs=1e-12)


# Missing and garbled parameters

@pytest.mark.parametrize("params", [
    Parameters(thresholds={"b": (0.5, -0.5), "t": (-0.5, 0.5)}),
    Parameters(thresholds={"b": (-0.5, 0.5), "t": (0.1, 0.1)}),
    Parameters(rc_scale=None),
    Parameters(leak=(math.nan, 0.0)),
    Parameters(lag_ns=(1.0,)),
    Parameters(leak=(-0.01, 0.0)),
    Parameters(dac={"b1": IDEAL_DAC, "t1": IDEAL_DAC, "b2": IDEAL_DAC}),
    Parameters(dac=dac(t2=None)),
    Parameters(dac=dac(b2=(1.0, -1.0, 0.0))),
    Parameters(dac=dac(t1=(1.0, 1.0, math.nan))),
    Parameters(thresholds={"b": (-0.5, 0.5)}),
    Parameters(thresholds={"b": (-0.5, 0.5), "t": None}),
    Parameters(z_scale=None),
    Parameters(psrr1_db=math.nan),
    Parameters(jitter_ps=math.nan),
    Parameters(noise_v_rthz=-1e-9),
    Parameters(ripple_mv="30"),
    Parameters(dac_supply_per_v=math.inf),
])
def test_missing_or_garbled_parameters_raise(params):
    with pytest.raises(ParameterError):
        sndr_db(params, length=1024)
    with pytest.raises(ParameterError):
        terms_dbfs(params, length=1024)


def test_no_parameters_or_short_record_raise():
    with pytest.raises(ParameterError):
        sndr_db(None)
    with pytest.raises(ParameterError):
        sndr_db(Parameters(), length=100)
    with pytest.raises(ParameterError):
        dc_error(Parameters(), math.nan)


# The error-budget table

BUDGET_SCRIPT = [sys.executable, str(ROOT / "doc" / "error_budget.py")]


def write_log(folder, corner, values, sndr=55.0):
    path = folder / "spec" / "sndr" / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = ["rc_trim = 16"] + [f"term_{name}_dbfs = {value}" for name, value in values.items()]
    path.write_text("\n".join(lines + [f"sndr_db = {sndr}", ""]))
    return path


def budget(*arguments):
    return subprocess.run(BUDGET_SCRIPT + [str(argument) for argument in arguments], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")


@pytest.mark.parametrize("hot", ["tt", "ss_cold"])
def test_budget_table_takes_each_terms_worst_corner(tmp_path, hot):
    base = {name: -90.0 + index for index, name in enumerate(TERMS)}
    for corner in ("tt", "ss_cold"):
        values = dict(base, jitter=-74.0 if corner == hot else -78.0, thermal=-71.0 if corner != hot else -72.0)
        write_log(tmp_path, corner, values, sndr=54.0 if corner == hot else 56.0)
    done = budget(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("<!-- Generated by python3 doc/error_budget.py")
    cold = "ss_cold" if hot == "tt" else "tt"
    assert row(done.stdout, "jitter")[1:5] == ["-76.5", "-74.0", hot, "-2.5"]
    assert row(done.stdout, "thermal")[1:5] == ["-69.0", "-71.0", cold, "+2.0"]
    assert row(done.stdout, "SNDR, every error at once (dB)")[2:4] == ["54.0", hot]


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if "term_jitter" not in line],
    lambda lines: [line.replace("term_thermal_dbfs = -84.0", "term_thermal_dbfs = nan") for line in lines],
    lambda lines: [line.replace("term_thermal_dbfs = -84.0", "term_thermal_dbfs = -8x4") for line in lines],
    lambda lines: lines + ["term_hd3_dbfs = -75.0"],
    lambda lines: lines + ["term_jitter_dbfs = -75.0"],
    lambda lines: lines + ["term_jitter_dbfs -75.0"],
])
def test_budget_table_refuses_a_garbled_log(tmp_path, change):
    path = write_log(tmp_path, "tt", {name: -90.0 + index for index, name in enumerate(TERMS)})
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    done = budget(tmp_path)
    assert done.returncode != 0
    assert "error_budget:" in done.stderr


def test_budget_table_refuses_a_missing_run(tmp_path):
    assert budget(tmp_path / "absent").returncode != 0
    (tmp_path / "empty").mkdir()
    assert budget(tmp_path / "empty").returncode != 0


def test_budget_table_on_the_model():
    done = budget("--length", 2 ** 14)
    assert done.returncode == 0, done.stderr
    for name in TERMS:
        assert float(row(done.stdout, name)[2]) < -50
    assert float(row(done.stdout, "thermal")[2]) == pytest.approx(-69.0, abs=1.0)
    assert row(done.stdout, "input_hd3")[2] == "not modelled"
