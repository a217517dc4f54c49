import math

import numpy as np
import pytest

from goava.phase import LoopGainError, phase_margin, read_wrdata


def two_pole(dc, first, second, frequency):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def analytic(dc, first, second):
    from scipy.optimize import brentq
    crossing = brentq(lambda f: abs(two_pole(dc, first, second, f)) - 1, first, 1e12)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


FREQUENCY = np.logspace(2, 11, 2000)


def test_two_pole_loop_against_the_formula():
    expected, crossing = analytic(1000, 1e5, 3e8)
    margin, unity = phase_margin(FREQUENCY, two_pole(1000, 1e5, 3e8, FREQUENCY))
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_a_second_pole_twice_as_close_lowers_the_margin():
    far, _ = phase_margin(FREQUENCY, two_pole(1000, 1e5, 3e8, FREQUENCY))
    near, _ = phase_margin(FREQUENCY, two_pole(1000, 1e5, 1.5e8, FREQUENCY))
    assert far - near > 10


def test_integrator_loop_with_a_delay():
    # T = w_u / s * exp(-s tau): 90 degrees less w_u tau
    unity, tau = 2e8, 1e-10
    s = 2j * math.pi * FREQUENCY
    gain = 2 * math.pi * unity / s * np.exp(-s * tau)
    margin, crossing = phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(90 - math.degrees(2 * math.pi * unity * tau), abs=0.3)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_sign_error_in_the_return_ratio_fails():
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY, -two_pole(1000, 1e5, 3e8, FREQUENCY))


def test_no_crossing_fails():
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY[:100], two_pole(1000, 1e5, 3e8, FREQUENCY[:100]))


def test_no_gain_fails():
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY))


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "loopgain.txt"
    path.write_text("1e3 100 0\n2e3 90 -1\n")
    with pytest.raises(LoopGainError):
        read_wrdata(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loopgain.txt"
    rows = [f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(FREQUENCY, two_pole(1000, 1e5, 3e8, FREQUENCY))]
    rows[50] = "1.0e5 abc 0.0"
    path.write_text("\n".join(rows))
    with pytest.raises(LoopGainError):
        read_wrdata(path)


def test_wrdata_file_round_trip(tmp_path):
    path = tmp_path / "loopgain.txt"
    gain = two_pole(1000, 1e5, 3e8, FREQUENCY)
    np.savetxt(path, np.column_stack([FREQUENCY, gain.real, gain.imag]))
    assert phase_margin(*read_wrdata(path))[0] == pytest.approx(phase_margin(FREQUENCY, gain)[0], abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopGainError):
        read_wrdata(tmp_path / "absent.txt")


def test_right_half_plane_poles_fail():
    # a loop cut where another, positive, path stays closed: two poles in the right half plane
    s = 1j * FREQUENCY
    gain = 1000 / ((1 - s / 1e5) * (1 - s / 1e6) * (1 + s / 3e8))
    with pytest.raises(LoopGainError, match="right-half-plane"):
        phase_margin(FREQUENCY, gain)
