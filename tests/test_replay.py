import dataclasses

import numpy as np
import pytest

from goava.records import RecordError
from goava.replay import (INTERNAL, LAUNCH, RMS_LIMIT_LSB, MAX_LIMIT_LSB, code_disagreements, decision_errors,
                          pin_samples, read_decisions, replay)
from model.derive import SUMMER_V, TS, X1_V, X2_V, derive
from model.loop import Release, forcing_dc_gains, run_from, simulate

LOOP = derive()
DC = 0.25
BLOCKS = 200
CHOSEN = np.arange(80, 400)


def circuit(loop, release=Release(0.7, (0.02, -0.03), 1.0, 0.0), quantizer=None, forcing=(0.0, 0.0)):
    """A stand-in for a transistor run: codes and quantizer inputs of a loop from a release."""
    kwargs = {} if quantizer is None else {"quantizer": quantizer}
    return run_from(loop, BLOCKS, release, dc=DC, forcing=forcing, **kwargs)


def judged(loop, release=Release(0.7, (0.02, -0.03), 1.0, 0.0), **kwargs):
    codes, y = circuit(loop, release, **kwargs)
    result = replay(LOOP, release, codes, y, DC, 1.0, CHOSEN)
    rms = float(np.sqrt(np.mean(result.residual ** 2)))
    worst = float(np.abs(result.residual).max())
    return rms, worst, code_disagreements(codes[CHOSEN], y[CHOSEN], 0.15), result


def test_run_from_a_release_at_zero_is_the_loop_from_reset():
    reference = simulate(LOOP, 100, dc=DC, rc_scale=0.984)
    codes, y = run_from(LOOP, 100, dc=DC, rc_scale=0.984)
    assert np.array_equal(codes, reference.codes)
    assert np.allclose(y[0::2], reference.inputs[:, 0], atol=1e-12)
    assert np.allclose(y[1::2], reference.inputs[:, 1], atol=1e-12)


def test_a_release_late_in_the_block_leaves_the_running_pulses_on():
    # released at 1.2 Ts with B's code +1: B's pulse still runs for 0.3 Ts and T's (code -1) for 0.8 Ts
    codes, y = run_from(LOOP, 3, Release(1.2, (0.0, 0.0), 1.0, -1.0), quantizer=lambda value: 0.0)
    assert np.isnan(y[0]) and np.isnan(y[1])
    assert codes[0] == 1 and codes[1] == -1
    pulses = run_from(LOOP, 3, Release(1.2, (0.0, 0.0), 0.0, 0.0), quantizer=lambda value: 0.0)[1]
    assert np.all(pulses[2:] == 0)
    # the same by small Euler steps from 1.2 Ts to block 1's B sample at 2 Ts
    state, dt = np.zeros(2), 1e-5
    for time in np.arange(1.2, 2.0, dt):
        pulse_b = 1.0 if time < 1.5 else 0.0
        state = state + dt * (LOOP.a @ state - LOOP.b_b * pulse_b * 1.0 - LOOP.b_t * -1.0)
    assert y[2] == pytest.approx(LOOP.c_b * state[1], abs=1e-3)


def test_release_phase_out_of_a_block_fails():
    with pytest.raises(ValueError):
        run_from(LOOP, 3, Release(2.0))
    with pytest.raises(ValueError):
        run_from(LOOP, 3, Release(-0.1))


def test_replay_of_the_loop_itself_is_exact():
    rms, worst, disagree, result = judged(LOOP)
    assert worst < 1e-9 and disagree == 0
    assert np.allclose(result.forcing, 0, atol=1e-9) and np.allclose(result.start, 0, atol=1e-9)


def test_replay_finds_a_constant_input_error_and_its_mean():
    forcing = (0.004, -0.002)
    rms, worst, disagree, result = judged(LOOP, forcing=forcing)
    assert worst < 1e-6
    assert result.forcing == pytest.approx(forcing, abs=1e-7)
    assert max(np.abs(result.raw)) > 0.3
    gains = forcing_dc_gains(LOOP)
    assert gains[0] == pytest.approx(1.0, abs=0.01)
    assert abs(gains[1]) < 0.01


def test_replay_finds_the_state_at_release():
    release = Release(0.3, (0.0, 0.0), 0.0, 0.0)
    codes, y = run_from(LOOP, BLOCKS, Release(0.3, (0.1, -0.2), 0.0, 0.0), dc=DC)
    result = replay(LOOP, release, codes, y, DC, 1.0, CHOSEN)
    assert result.start == pytest.approx((0.1, -0.2), abs=1e-6)


@pytest.mark.parametrize("wrong", ["b_and_t_swapped", "z_zero", "int2_weights_swapped"])
def test_a_wrong_loop_fails_the_replay(wrong):
    if wrong == "b_and_t_swapped":
        loop = dataclasses.replace(LOOP, b_b=LOOP.b_t, b_t=LOOP.b_b)
    elif wrong == "z_zero":
        loop = dataclasses.replace(LOOP, z=0.0)
    else:
        loop = dataclasses.replace(LOOP, b_b=np.array([LOOP.b_b[0], LOOP.b_t[1]]),
                                   b_t=np.array([LOOP.b_t[0], LOOP.b_b[1]]))
    rms, worst, disagree, _ = judged(loop)
    assert worst > MAX_LIMIT_LSB and rms > RMS_LIMIT_LSB


def test_halved_thresholds_fail_on_the_codes():
    def halved(value):
        return 1.0 if value > 0.25 else (-1.0 if value < -0.25 else 0.0)

    rms, worst, disagree, _ = judged(LOOP, quantizer=halved)
    assert worst < 1e-6
    assert disagree >= 5


def test_a_rc_error_of_ten_percent_shows():
    codes, y = circuit(LOOP)
    result = replay(LOOP, Release(0.7, (0.02, -0.03), 1.0, 0.0), codes, y, DC, 0.9, CHOSEN)
    assert np.abs(result.residual).max() > 0.05


def test_replay_refuses_samples_before_the_release():
    codes, y = circuit(LOOP)
    with pytest.raises(RecordError):
        replay(LOOP, Release(0.7, (0.02, -0.03), 1.0, 0.0), codes, y, DC, 1.0, np.arange(0, 40))


def test_code_disagreements_count_only_outside_the_band():
    codes = np.array([1, 0, -1, 0, 1, 0])
    y = np.array([0.8, 0.1, -0.9, 0.52, 0.4, -0.54])
    # 0.52 and -0.54 lie within 0.05 of a threshold; 0.4 with code 1 disagrees
    assert code_disagreements(codes, y, 0.05) == 1
    assert code_disagreements(codes, y, 0.2) == 0
    assert code_disagreements(-codes, y, 0.05) == 3


# a synthetic decision record: clock edges, held codes and inputs of known values

VDD = 1.8


def record(codes_b, codes_t, release_block=3, release_phase=0.7, skew=0.3e-9, step=0.05e-9, wrong_at=None):
    """The columns of INTERNAL for a run whose B edges sit at 2 Ts n + 1 ns, T edges 6.25 ns later."""
    blocks = len(codes_b)
    time = np.arange(0, (blocks * 2 + 1) * TS, step)
    b_edges = 1e-9 + 2 * TS * np.arange(blocks)
    t_edges = b_edges + TS / 2 + skew

    def clock(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + TS)] = VDD
        return wave

    def held(edges, bits):
        wave = np.zeros_like(time)
        for index, edge in enumerate(edges):
            later = edges[index + 1] if index + 1 < len(edges) else time[-1] + 1
            wave[(time >= edge + 1e-9) & (time < later + 1e-9)] = VDD * bits[index]
        return wave

    def levels(edges, values):
        wave = np.zeros_like(time)
        for index, edge in enumerate(edges):
            wave[time >= edge - 2e-9] = values[index]
        return wave

    codes_b, codes_t = np.asarray(codes_b), np.asarray(codes_t)
    y_b = codes_b * 0.9 + 0.05
    y_t = codes_t * 0.8 - 0.05
    inputs = {"in_b1": y_b * SUMMER_V - 0.075, "in_b0": y_b * SUMMER_V + 0.075,
              "in_t1": y_t * SUMMER_V - 0.075, "in_t0": y_t * SUMMER_V + 0.075}
    bits = {"qb1": codes_b >= 1, "qb0": codes_b >= 0, "qt1": codes_t >= 1, "qt0": codes_t >= 0}
    if wrong_at is not None:
        bits["qb1"] = bits["qb1"].copy()
        bits["qb1"][wrong_at] = not bits["qb1"][wrong_at]
    release_at = b_edges[release_block] + release_phase * TS
    columns = {"time": time, "ckb": clock(b_edges), "ckt": clock(t_edges),
               "int_rst": np.where(time < release_at, VDD, 0.0),
               "sb": levels(b_edges, y_b * SUMMER_V), "st": levels(t_edges, y_t * SUMMER_V),
               "x1": np.full_like(time, 0.01 * X1_V), "x2": np.full_like(time, -0.02 * X2_V)}
    for name in ("in_b1", "in_b0"):
        columns[name] = levels(b_edges, inputs[name])
    for name in ("in_t1", "in_t0"):
        columns[name] = levels(t_edges, inputs[name])
    for name, edges in (("qb1", b_edges), ("qb0", b_edges), ("qt1", t_edges), ("qt0", t_edges)):
        columns[name] = held(edges, bits[name])
    return np.column_stack([columns[name] for name in INTERNAL]), b_edges, t_edges


def saved(tmp_path, data):
    path = tmp_path / "decisions.txt"
    np.savetxt(path, data)
    return path


def test_decisions_read_at_their_own_edges(tmp_path):
    rng = np.random.default_rng(7)
    codes_b, codes_t = rng.integers(-1, 2, 30), rng.integers(-1, 2, 30)
    data, b_edges, t_edges = record(codes_b, codes_t)
    found = read_decisions(saved(tmp_path, data), VDD)
    blocks = len(found.b_times)
    assert blocks >= 28
    assert found.b_times == pytest.approx(b_edges[:blocks], abs=0.06e-9)
    assert found.t_times == pytest.approx(t_edges[:blocks], abs=0.06e-9)
    assert np.array_equal(found.codes[0::2], codes_b[:blocks])
    assert np.array_equal(found.codes[1::2], codes_t[:blocks])
    assert found.summer[:, 0] == pytest.approx((codes_b[:blocks] * 0.9 + 0.05) * SUMMER_V)
    assert found.summer[:, 1] == pytest.approx((codes_t[:blocks] * 0.8 - 0.05) * SUMMER_V)
    assert found.release_state == pytest.approx((0.01, -0.02))
    block, release = found.release()
    assert block == 3 and release.phase == pytest.approx(0.7, abs=0.01)
    assert (release.code_b, release.code_t) == (codes_b[3], codes_t[3])
    assert decision_errors(found, 5e-3) == (0, 4 * blocks)


def test_a_wrong_held_bit_is_a_decision_error(tmp_path):
    codes_b, codes_t = np.array([1, 0, -1] * 8), np.array([0, -1, 1] * 8)
    data, *_ = record(codes_b, codes_t, wrong_at=10)
    found = read_decisions(saved(tmp_path, data), VDD)
    errors, counted = decision_errors(found, 5e-3)
    assert errors == 1
    # left out when it comes before the release
    assert decision_errors(found, 5e-3, since=found.b_times[11])[0] == 0


def test_decision_band_leaves_out_small_inputs(tmp_path):
    codes_b, codes_t = np.zeros(12, int), np.zeros(12, int)
    data, *_ = record(codes_b, codes_t)
    found = read_decisions(saved(tmp_path, data), VDD)
    # B1's input is 0.05 * 150 mV - 75 mV = -67.5 mV, B0's +82.5 mV; T's -82.5 and +67.5 mV
    assert decision_errors(found, 0.07)[1] == 2 * len(found.b_times)
    assert decision_errors(found, 0.09)[1] == 0


def test_pin_samples_map_to_the_launching_block():
    class Found:
        b_times = 1e-9 + 2 * TS * np.arange(20)

    # a pin pair read at 1 ns + 31.25 ns + 25 ns k carries block k
    rises = 1e-9 + 2.5 * TS + 2 * TS * np.arange(15)
    index = pin_samples(Found, rises)
    assert np.array_equal(index[0::2], 2 * np.arange(15))
    assert np.array_equal(index[1::2], 2 * np.arange(15) + 1)
    # a rise just after a launch still maps to the block launched then, not the next one
    assert pin_samples(Found, [Found.b_times[4] + LAUNCH + 0.1e-9])[0] == 8


def test_record_without_release_fails(tmp_path):
    data, *_ = record(np.zeros(10, int), np.zeros(10, int))
    data[:, INTERNAL.index("int_rst")] = VDD
    with pytest.raises(RecordError):
        read_decisions(saved(tmp_path, data), VDD)


def test_garbled_decision_record_fails(tmp_path):
    data, *_ = record(np.zeros(10, int), np.zeros(10, int))
    path = saved(tmp_path, data)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " nan", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        read_decisions(path, VDD)
    with pytest.raises(RecordError):
        read_decisions(tmp_path / "absent.txt", VDD)


def test_missing_edges_fail(tmp_path):
    data, *_ = record(np.zeros(10, int), np.zeros(10, int))
    data[:, INTERNAL.index("ckt")] = 0
    with pytest.raises(RecordError):
        read_decisions(saved(tmp_path, data), VDD)


# DAC selects and weights against a known record

def trajectory(loop, codes, dc, times):
    """x1, x2 of the loop at `times` (Ts from block 0's B sample), driven by codes from reset at 0."""
    from model.loop import SEGMENTS, _Propagator
    step = _Propagator(loop, 1.0, np.zeros(2))
    fine = 0.01
    vector = np.zeros(6)
    vector[2], vector[5] = dc, 1.0
    states, clock = [], 0.0
    for n in range(len(codes) // 2):
        vector[3], vector[4] = codes[2 * n], codes[2 * n + 1]
        for start, end, on_b, on_t in SEGMENTS:
            for _ in range(int(round((end - start) / fine))):
                states.append((clock, *vector[:2]))
                vector = step(fine, on_b, on_t) @ vector
                clock += fine
    states = np.array(states)
    return np.interp(times, states[:, 0], states[:, 1]), np.interp(times, states[:, 0], states[:, 2])


def weak_record(tmp_path, weak):
    """A decision record of the loop `weak` from its release, with its integrator states saved."""
    codes, _ = run_from(weak, 60, dc=DC)
    data, b_edges, _ = record(codes[0::2].astype(int), codes[1::2].astype(int), release_block=0, release_phase=0.0)
    times = (data[:, 0] - b_edges[0]) / TS
    x1, x2 = trajectory(weak, codes, DC, times)
    data[:, INTERNAL.index("x1")] = x1 * X1_V
    data[:, INTERNAL.index("x2")] = x2 * X2_V
    path = saved(tmp_path, data)
    return codes, times, path, read_decisions(path, VDD)


def test_block_weights_find_a_low_dac(tmp_path):
    from goava.replay import block_weights
    weak = dataclasses.replace(LOOP, b_b=LOOP.b_b * np.array([1.0, 0.9]))
    codes, times, path, found = weak_record(tmp_path, weak)
    shares, constants, left = block_weights(found, path, LOOP, DC, 1.0)
    assert shares["b_int2"] == pytest.approx(-0.10, abs=0.005)
    for name in ("b_int1", "t_int1", "t_int2"):
        assert abs(shares[name]) < 0.005
    assert left < 0.01
    # the loop itself: no error anywhere
    shares, constants, left = block_weights(found, path, weak, DC, 1.0)
    assert max(abs(value) for value in shares.values()) < 0.005 and max(map(abs, constants)) < 0.002


def selects(path, data, codes_b, codes_t, b_edges, t_edges, wrong_at=None):
    """The DAC record of SELECTS: held bits from the decision record, selects from the codes."""
    from goava.replay import SELECTS
    time = data[:, 0]
    columns = {"time": time}
    for name in ("qb1", "qb0", "qt1", "qt0"):
        columns[name] = data[:, INTERNAL.index(name)]
    for codes, edges, names in ((codes_b, b_edges, ("selab", "selbb")), (codes_t, t_edges, ("selat", "selbt"))):
        a, b = np.full_like(time, VDD), np.zeros_like(time)
        for index, (code, edge) in enumerate(zip(codes, edges)):
            window = (time >= edge + TS / 2) & (time < edge + 1.5 * TS)
            pair = {1: (1, 1), -1: (0, 0), 0: (index % 2, 1 - index % 2)}[int(code)]
            if wrong_at == index and names[0] == "selab":
                pair = (1 - pair[0], pair[1])
            a[window], b[window] = VDD * pair[0], VDD * pair[1]
        columns[names[0]], columns[names[1]] = a, b
    np.savetxt(path, np.column_stack([columns[name] for name in SELECTS]))
    return path


def test_select_errors_count_a_wrong_unit(tmp_path):
    from goava.replay import select_errors
    rng = np.random.default_rng(5)
    codes_b, codes_t = rng.integers(-1, 2, 20), rng.integers(-1, 2, 20)
    data, b_edges, t_edges = record(codes_b, codes_t)
    found = read_decisions(saved(tmp_path, data), VDD)
    path = selects(tmp_path / "dacs.txt", data, codes_b, codes_t, b_edges, t_edges)
    wrong, checked = select_errors(path, found, VDD)
    assert wrong == 0 and checked == 2 * len(found.b_times)
    path = selects(tmp_path / "dacs.txt", data, codes_b, codes_t, b_edges, t_edges, wrong_at=7)
    assert select_errors(path, found, VDD)[0] == 1


def test_select_record_of_the_wrong_shape_fails(tmp_path):
    from goava.replay import select_errors
    data, *_ = record(np.zeros(10, int), np.zeros(10, int))
    found = read_decisions(saved(tmp_path, data), VDD)
    np.savetxt(tmp_path / "dacs.txt", data[:, :5])
    with pytest.raises(RecordError):
        select_errors(tmp_path / "dacs.txt", found, VDD)


def test_one_block_from_an_offset_matches_the_loop():
    from model.loop import one_block
    codes, _ = run_from(LOOP, 8, dc=DC)
    times = np.array([2 * 3 + 0.16, 2 * 4 + 0.16])
    x1, x2 = trajectory(LOOP, codes, DC, times)
    ahead = one_block(LOOP, (x1[0], x2[0]), codes[6], codes[7], DC, 1.0, 0.16)
    assert ahead == pytest.approx([x1[1], x2[1]], abs=2e-3)
    with pytest.raises(ValueError):
        one_block(LOOP, (0, 0), 0, 0, DC, 1.0, 0.6)


def test_dac_shares_find_weak_units_in_their_span(tmp_path):
    from goava.replay import dac_shares
    weak = dataclasses.replace(LOOP, b_b=LOOP.b_b * np.array([0.95, 0.8]), b_t=LOOP.b_t * np.array([0.95, 0.8]))
    codes, times, path, found = weak_record(tmp_path, weak)
    int1, int2 = dac_shares(found, path, LOOP, DC, 1.0, 0.0, 1.0)
    assert int1 == pytest.approx(0.95, abs=0.005) and int2 == pytest.approx(0.8, abs=0.005)
    # against the weak loop itself both shares are 1
    int1, int2 = dac_shares(found, path, weak, DC, 1.0, 0.0, 1.0)
    assert int1 == pytest.approx(1.0, abs=0.005) and int2 == pytest.approx(1.0, abs=0.005)
    # a span with no block in it fails
    with pytest.raises(RecordError):
        dac_shares(found, path, LOOP, DC, 1.0, 1.0, 2.0)
