"""The discrete-time prototype at 80 MS/s: CIFB, 3-level quantizer, NTF with an in-band zero pair.

    NTF(z) = 1 - 2 cos(theta) z^-1 + z^-2,   theta = pi / (20 sqrt 3)

theta puts the zero pair at the optimum for OSR 20 (the zeros of a second-order NTF that minimise in-band
noise sit at f_B / sqrt 3). The loop filter seen from the quantizer output is L1 = 1/NTF - 1, whose impulse
response is l[j] = sin((j + 1) theta) / sin(theta) for j >= 1.
"""

import math

import numpy as np

OSR = 20
THETA = math.pi / (OSR * math.sqrt(3))
ZERO_PAIR = (1.0, -2.0 * math.cos(THETA), 1.0)
DOUBLE_ZERO = (1.0, -2.0, 1.0)


def loop_response(j, theta=THETA):
    """l[j], the loop filter's response j samples after a unit code."""
    return math.sin((j + 1) * theta) / math.sin(theta) if j >= 1 else 0.0


def quantize(y):
    """3-level quantizer: thresholds at +-1/2, levels -1, 0, +1."""
    return 1.0 if y > 0.5 else (-1.0 if y < -0.5 else 0.0)


def simulate(ntf, u):
    """Output codes of the prototype in error-feedback form: y[k] = u[k] + sum_j ntf[j] e[k - j]."""
    order = len(ntf) - 1
    error = np.zeros(order)
    codes = np.empty(len(u))
    for k, sample in enumerate(u):
        y = sample + float(np.dot(ntf[1:], error))
        codes[k] = quantize(y)
        error = np.roll(error, 1)
        error[0] = codes[k] - y
    return codes
