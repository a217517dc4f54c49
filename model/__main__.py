"""Prints the loop's coefficients, component values, channel gains, ideal SQNR figures and the mean-code
prediction.

    python3 -m model
"""

import dataclasses

import numpy as np

from goava.sndr import coherent_bin, sndr_db
from model import prototype
from model.derive import TRIM_AIM, components, derive
from model.loop import channel_dc_gains, channel_gains, image_dbc, predicted_mean, simulate

RATE = 80e6
BAND = 2e6
LENGTH = 2 ** 16
SETTLE = 1024
LEVEL_DBFS = -3.0
TONES_HZ = (300e3, 500e3, 700e3, 1.0e6, 1.3e6, 1.7e6)


def prototype_sqnr(ntf):
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    k = np.arange(LENGTH + SETTLE)
    u = 10 ** (LEVEL_DBFS / 20) * np.sin(2 * np.pi * index / LENGTH * k)
    codes = prototype.simulate(np.array(ntf), u)[SETTLE:]
    return sndr_db(codes, RATE, frequency, BAND)


def loop_sqnr(loop, tone_hz=500e3, rc_scale=1.0):
    index, frequency = coherent_bin(LENGTH, RATE, tone_hz)
    run = simulate(loop, (LENGTH + SETTLE) // 2, amplitude=10 ** (LEVEL_DBFS / 20),
                   cycles_per_sample=index / LENGTH, rc_scale=rc_scale)
    return sndr_db(run.codes[SETTLE:], RATE, frequency, BAND)


def main():
    loop = derive()
    print("loop coefficients (states in code units, time in Ts = 12.5 ns)")
    for name, value in (("k_in1", loop.k_in1), ("k_in2", loop.k_in2), ("g", loop.g), ("k", loop.k),
                        ("b_B int1", loop.b_b[0]), ("b_B int2", loop.b_b[1]), ("b_T int1", loop.b_t[0]),
                        ("b_T int2", loop.b_t[1]), ("c_B", loop.c_b), ("c_1", loop.c[0]), ("c_2", loop.c[1]),
                        ("Z", loop.z)):
        print(f"  {name:10s} {value:.6f}")
    print("components (nominal)")
    for name, value in components(loop).items():
        print(f"  {name:14s} {value:.6g}")

    print("channel signal gains, quantizer taken as linear")
    gain_b, gain_t = channel_dc_gains(loop)
    print(f"  DC        B {gain_b:.5f}   T {gain_t:.5f}")
    tone = 500e3 / RATE
    gain_b, gain_t = channel_gains(loop, tone)
    print(f"  500 kHz   B {abs(gain_b):.5f} at {np.angle(gain_b, deg=True):.3f} deg   "
          f"T {abs(gain_t):.5f} at {np.angle(gain_t, deg=True):.3f} deg")
    print(f"  image of a 500 kHz tone at fs/2 - f: {image_dbc(loop, tone):.1f} dBc")
    single = dataclasses.replace(loop, k_in2=0.0)
    single = dataclasses.replace(single, k_in1=single.k_in1 / np.mean(channel_dc_gains(single)))
    gain_b, gain_t = channel_dc_gains(single)
    print(f"  input into int1 alone: DC B {gain_b:.4f}, T {gain_t:.4f}; "
          f"image at 500 kHz {image_dbc(single, tone):.1f} dBc")

    print(f"ideal SQNR at {LEVEL_DBFS:g} dBFS, 2 MHz band, {LENGTH} samples")
    print(f"  prototype, double zero at DC, 500 kHz: {prototype_sqnr(prototype.DOUBLE_ZERO):.1f} dB")
    print(f"  prototype, zero pair, 500 kHz:         {prototype_sqnr(prototype.ZERO_PAIR):.1f} dB")
    print(f"  continuous-time loop, 500 kHz:         {loop_sqnr(loop):.1f} dB")
    both = [loop_sqnr(loop, hz) for hz in TONES_HZ]
    alone = [loop_sqnr(single, hz) for hz in TONES_HZ]
    tones = ", ".join(f"{hz / 1e6:g}" for hz in TONES_HZ)
    print(f"  averaged over {len(TONES_HZ)} tones ({tones} MHz): {np.mean(both):.2f} dB "
          f"(input into int1 alone: {np.mean(alone):.2f} dB)")
    mean = predicted_mean(loop, 0.25, skip=96, count=256, rc_scale=TRIM_AIM)
    print(f"mean code at 0.25 FS DC, 256 samples after 96 from reset, R*C at {TRIM_AIM}: {mean:.5f}")


if __name__ == "__main__":
    main()
