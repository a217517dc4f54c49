import math

import pytest

from goava import trim


def pulse(ratio):
    """A readout whose pulse follows R*C exactly: ratio is R*C against nominal at code 16."""
    return lambda code: trim.NOMINAL_COUNT * trim.CLK_NS * ratio * trim.share(code) + 1.0


def best(ratio):
    """The code whose R*C is nearest the aim, from the array's law."""
    return min(trim.CODES, key=lambda code: abs(ratio * trim.share(code) - trim.AIM))


def test_share_follows_the_array():
    assert trim.share(16) == pytest.approx(1.0)
    assert trim.share(0) == pytest.approx(0.648)
    assert trim.share(31) == pytest.approx(1.33)
    assert trim.share(17) - trim.share(16) == pytest.approx(0.022)


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_share_refuses_codes_outside_the_array(code):
    with pytest.raises(trim.TrimError):
        trim.share(code)


def test_count_is_whole_clk_periods():
    assert trim.count(1812.0) == 289
    assert trim.count(6.25) == 1
    assert trim.count(6.24) == 0


@pytest.mark.parametrize("width", [0, -5.0, math.nan, math.inf, None, "1812"])
def test_count_refuses_a_garbled_width(width):
    with pytest.raises(trim.TrimError):
        trim.count(width)


def test_estimate_at_nominal_and_off_nominal():
    assert trim.estimate(trim.NOMINAL_COUNT) == 15
    # R*C 20% low: C must rise by 1.23, code (0.984 / 0.8 - 0.648) / 0.022 = 26.5
    assert trim.estimate(0.8 * trim.NOMINAL_COUNT) in (26, 27)
    # R*C 25% high: code (0.984 / 1.25 - 0.648) / 0.022 = 6.3
    assert trim.estimate(1.25 * trim.NOMINAL_COUNT) == 6


def test_estimate_clamps_to_the_array():
    assert trim.estimate(1) == 31
    assert trim.estimate(1e6) == 0
    with pytest.raises(trim.TrimError):
        trim.estimate(0)


def test_nearest_in_both_orders():
    target = trim.aim_count()
    low, high = math.floor(target) - 5, math.floor(target) + 1
    assert trim.nearest({14: low, 15: high}) == 15
    assert trim.nearest({15: high, 14: low}) == 15
    assert trim.nearest({7: math.floor(target) + 9, 6: math.floor(target) - 1}) == 6
    with pytest.raises(trim.TrimError):
        trim.nearest({})


@pytest.mark.parametrize("ratio", [0.75, 0.82, 1.0, 1.06, 1.2568, 1.33])
def test_search_finds_the_nearest_code(ratio):
    code, counts = trim.search(pulse(ratio))
    assert code == best(ratio)
    assert len(counts) <= 5


def test_search_ignores_a_wrong_estimate():
    # a readout 3% nonlinear across codes: the bracket still ends on the nearest count
    def skewed(code):
        return trim.NOMINAL_COUNT * trim.CLK_NS * 1.2 * trim.share(code) * (1 + 0.002 * (16 - code))
    code, counts = trim.search(skewed)
    target = trim.aim_count()
    assert all(abs(counts[code] - target) <= abs(counts[other] - target) for other in counts)
    assert min(counts.values()) <= target <= max(counts.values())


def test_search_fails_when_the_readout_does_not_move():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 1000.0 if code % 2 else 2500.0, limit=6)


def test_width_from_a_log():
    assert trim.width_from_log("noise\nwidth_ns = 1812.04\nmore\n") == pytest.approx(1812.04)


@pytest.mark.parametrize("log", [
    "",
    "width_ns = \n",
    "width_ns = abc\n",
    "width_ns = 1812\nwidth_ns = 1813\n",
    "Error: measure r2 failed\nwidth_ns = 1812\n",
    "tran simulation(s) aborted\nwidth_ns = 1812\n",
])
def test_width_from_a_bad_log_fails(log):
    with pytest.raises(trim.TrimError):
        trim.width_from_log(log)


def test_bits_set_the_code():
    lines = trim.bits(0b10110).splitlines()
    assert lines == ["vt0 t0 0 0", "vt1 t1 0 {vdd}", "vt2 t2 0 {vdd}", "vt3 t3 0 0", "vt4 t4 0 {vdd}"]
