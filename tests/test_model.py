import dataclasses

import numpy as np
import pytest

from model.derive import R_SOURCE, derive, input_resistors, match
from model.loop import channel_dc_gains, channel_gains, image_dbc
from model.prototype import THETA, loop_response


@pytest.mark.parametrize("theta", [THETA, THETA / 2, 1.7 * THETA])
def test_match_meets_every_lag_at_its_theta(theta):
    *_, z, residual = match(1.0, theta)
    assert residual < 1e-9
    assert z == pytest.approx(loop_response(1, theta))


def test_match_at_another_theta_differs():
    b_b, *_ = match(1.0, THETA)
    b_b_half, *_ = match(1.0, THETA / 2)
    assert not np.allclose(b_b, b_b_half, rtol=1e-3)


def test_both_channels_have_unit_dc_gain():
    gain_b, gain_t = channel_dc_gains(derive())
    assert gain_b == pytest.approx(1.0, abs=1e-9)
    assert gain_t == pytest.approx(1.0, abs=1e-9)


def test_input_into_int1_alone_gives_unequal_channels():
    loop = dataclasses.replace(derive(), k_in2=0.0)
    gain_b, gain_t = channel_dc_gains(loop)
    assert gain_b / gain_t == pytest.approx(1.25 / 0.75, rel=0.01)


def test_channel_gains_of_a_slow_tone_match_dc():
    loop = derive()
    gain_b, gain_t = channel_gains(loop, 1e-4)
    assert abs(gain_b) == pytest.approx(1.0, abs=1e-4)
    assert abs(gain_t) == pytest.approx(1.0, abs=1e-4)


def test_image_grows_with_channel_mismatch():
    loop = derive()
    tone = 500e3 / 80e6
    assert image_dbc(loop, tone) < -55
    skewed = dataclasses.replace(loop, k_in2=0.0)
    assert image_dbc(skewed, tone) > -15


def test_input_resistors_share_the_source():
    chip1, chip2 = input_resistors(40e3, 320e3)
    seen1 = chip1 + R_SOURCE * (1 + chip1 / chip2)
    seen2 = chip2 + R_SOURCE * (1 + chip2 / chip1)
    assert seen1 == pytest.approx(40e3, rel=1e-9)
    assert seen2 == pytest.approx(320e3, rel=1e-9)
    # unequal values in the other order
    chip2b, chip1b = input_resistors(320e3, 40e3)
    assert (chip1b, chip2b) == pytest.approx((chip1, chip2))
