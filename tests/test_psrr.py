import math

import numpy as np
import pytest

from goava.psrr import psrr_db, psrr_from_records, tone_amplitude, worst
from goava.records import RecordError

F = 1e6


def run(amplitude, gain, sign=1.0, points=4001, periods=10, phase=0.3):
    time = np.linspace(0, periods / F, points)
    applied = sign * amplitude * np.sin(2 * math.pi * F * time)
    out = gain * sign * amplitude * np.sin(2 * math.pi * F * time + phase) + 0.2   # offset and phase shift
    return time, out, amplitude


def test_known_rejection():
    # 0.5 V/V from the input, 2 mV/V from the supply: 20 log10(250) = 47.96 dB
    assert psrr_from_records(run(0.1, 0.5), run(0.03, 2e-3), F) == pytest.approx(47.96, abs=0.05)


def test_factor_of_two_moves_six_db():
    base = psrr_from_records(run(0.1, 0.5), run(0.03, 2e-3), F)
    doubled = psrr_from_records(run(0.1, 0.5), run(0.03, 4e-3), F)
    assert base - doubled == pytest.approx(6.02, abs=0.05)


def test_sign_swapped_supply_tone_gives_the_same_figure():
    plain = psrr_from_records(run(0.1, 0.5), run(0.03, 2e-3), F)
    swapped = psrr_from_records(run(0.1, 0.5), run(0.03, 2e-3, sign=-1.0), F)
    assert swapped == pytest.approx(plain, abs=1e-6)


def test_ac_gains_use_magnitudes():
    assert psrr_db(0.5 + 0.5j, -0.002) == pytest.approx(20 * math.log10(math.sqrt(0.5) / 0.002))
    assert psrr_db(-0.5, 0.002) == psrr_db(0.5, -0.002)


def test_tone_amplitude_of_a_known_sine():
    time = np.linspace(0, 5 / F, 2001)
    assert tone_amplitude(time, 0.03 * np.cos(2 * math.pi * F * time) + 1.0, F) == pytest.approx(0.03, rel=1e-3)


def test_truncated_record_fails():
    time, out, amplitude = run(0.03, 2e-3)
    with pytest.raises(RecordError):
        psrr_from_records(run(0.1, 0.5), (time[:300], out[:300], amplitude), F)


def test_garbled_record_fails():
    time, out, amplitude = run(0.03, 2e-3)
    out[100] = np.nan
    with pytest.raises(RecordError):
        psrr_from_records(run(0.1, 0.5), (time, out, amplitude), F)
    with pytest.raises(RecordError):
        psrr_from_records(run(0.1, 0.5), (time[::-1], out, amplitude), F)


def test_zero_supply_gain_is_no_figure():
    with pytest.raises(RecordError):
        psrr_db(0.5, 0.0)


def test_worst_is_the_lowest_in_either_order():
    assert worst([52.0, 41.5]) == 41.5
    assert worst([41.5, 52.0]) == 41.5
    with pytest.raises(RecordError):
        worst([50.0, float("nan")])
