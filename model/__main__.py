"""Prints the loop's coefficients, component values, ideal SQNR figures and the mean-code prediction.

    python3 -m model
"""

import numpy as np

from goava.sndr import coherent_bin, sndr_db
from model import prototype
from model.derive import TRIM_AIM, components, derive
from model.loop import predicted_mean, simulate

RATE = 80e6
BAND = 2e6
LENGTH = 2 ** 16
SETTLE = 1024
LEVEL_DBFS = -3.0


def prototype_sqnr(ntf):
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    k = np.arange(LENGTH + SETTLE)
    u = 10 ** (LEVEL_DBFS / 20) * np.sin(2 * np.pi * index / LENGTH * k)
    codes = prototype.simulate(np.array(ntf), u)[SETTLE:]
    return sndr_db(codes, RATE, frequency, BAND)


def loop_sqnr(loop, rc_scale=1.0):
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    run = simulate(loop, (LENGTH + SETTLE) // 2, amplitude=10 ** (LEVEL_DBFS / 20),
                   cycles_per_sample=index / LENGTH, rc_scale=rc_scale)
    return sndr_db(run.codes[SETTLE:], RATE, frequency, BAND)


def main():
    loop = derive()
    print("loop coefficients (states in code units, time in Ts = 12.5 ns)")
    for name, value in (("k_in", loop.k_in), ("g", loop.g), ("k", loop.k), ("b_B int1", loop.b_b[0]),
                        ("b_B int2", loop.b_b[1]), ("b_T int1", loop.b_t[0]), ("b_T int2", loop.b_t[1]),
                        ("c_B", loop.c_b), ("c_1", loop.c[0]), ("c_2", loop.c[1]), ("Z", loop.z)):
        print(f"  {name:10s} {value:.6f}")
    print("components (nominal)")
    for name, value in components(loop).items():
        print(f"  {name:14s} {value:.6g}")
    print(f"ideal SQNR at {LEVEL_DBFS:g} dBFS, 500 kHz, 2 MHz band, {LENGTH} samples")
    print(f"  prototype, double zero at DC: {prototype_sqnr(prototype.DOUBLE_ZERO):.1f} dB")
    print(f"  prototype, zero pair:         {prototype_sqnr(prototype.ZERO_PAIR):.1f} dB")
    print(f"  continuous-time loop:         {loop_sqnr(loop):.1f} dB")
    mean = predicted_mean(loop, 0.25, skip=96, count=256, rc_scale=TRIM_AIM)
    print(f"mean code at 0.25 FS DC, 256 samples after 96 from reset, R*C at {TRIM_AIM}: {mean:.5f}")


if __name__ == "__main__":
    main()
