"""From the prototype to the single-path continuous-time two-channel loop, and on to component values.

The two channels are the prototype's even samples (quantizer B, at t = 0) and odd samples (quantizer T, at
t = Ts/2) taken as one block every 2 Ts (the block-digital-filter form, with the input downsamplers removed;
"Time-Interleaved Continuous-Time Delta-Sigma Modulators", sections 2.3 and 3.1). One chain of two
integrators serves both channels:

    x'(t) = A x(t) - b_B v_B p_B(t) - b_T v_T p_T(t) + [k_in1, k_in2] u(t)     A = [[0, -g], [k, 0]]
    y_B = c_B x_2(0)          y_T = c_1 x_1(Ts/2) + c_2 x_2(Ts/2) - Z v_B

with time in units of Ts = 12.5 ns, g k = theta^2 (the resonator sits on the prototype's zero pair), and RZ
pulses p_B on [Ts/2, 3Ts/2) and p_T on [Ts, 2Ts) after B's sample. No DAC pulse is active between the two
samples, so every pulse response stays in the resonator's two modes and no sample-and-hold is needed.
The impulse-invariant match asks that each DAC-to-quantizer pulse response, sampled at that quantizer's
real instants, equal the prototype's l[j] at the same lag (section 3.1.4 and 3.1.5):

    B <- B:  c_B x_2 at 2m after B's pulse       = l[2m]
    B <- T:  c_B x_2 at 2m after T's pulse       = l[2m - 1]
    T <- B:  c . x at 2m + 1/2 after B's pulse   = l[2m + 1],  and Z = l[1] for the zero-delay path
    T <- T:  c . x at 2m + 1/2 after T's pulse   = l[2m]

Six unknowns (b_B, b_T, c) for eight conditions: the T <- T pair follows from the others, which the
derivation checks. c_B is a scale and is set to 1.

The input enters both integrators, as the single-path loop's feed-ins do (sections 3.1.9 and 3.1.10). With
the input into x_1 alone the two channels carry the signal with different gains (1.25 and 0.75 at DC), so
a tone at f has an image at fs/2 - f. The two input coefficients are chosen so that both channels' DC
gains are exactly 1.
"""

import dataclasses
import math

import numpy as np
from scipy.linalg import expm

from model.prototype import THETA, loop_response

TS = 12.5e-9
FULL_SCALE_V = 0.5                 # differential peak at the pins, code +-1
PULSE_B = (0.5, 1.5)               # RZ window after B's sample, in Ts
PULSE_T = (1.0, 2.0)
SAMPLE_T = 0.5                     # T samples Ts/2 after B


@dataclasses.dataclass(frozen=True)
class Loop:
    """Normalised continuous-time coefficients (states in code units, time in Ts)."""

    k: float
    g: float
    k_in1: float
    k_in2: float
    b_b: np.ndarray
    b_t: np.ndarray
    c: np.ndarray
    c_b: float
    z: float

    @property
    def a(self):
        return np.array([[0.0, -self.g], [self.k, 0.0]])


def pulse_state(a, window, t):
    """State at time t after a unit pulse on window, as a matrix acting on the DAC vector."""
    start, end = window
    augmented = np.zeros((4, 4))
    augmented[:2, :2] = a
    augmented[:2, 2:] = np.eye(2)
    integral = expm(augmented * (end - start))[:2, 2:]
    return expm(a * (t - end)) @ integral


def match(k=1.0, theta=THETA):
    """Solve the impulse-invariant conditions; returns (b_B, b_T, c, Z, worst residual over 20 lags)."""
    a = np.array([[0.0, -theta ** 2 / k], [k, 0.0]])
    e2 = np.array([0.0, 1.0])
    lags = (1, 2)

    def target(j):
        return loop_response(j, theta)

    b_b = np.linalg.solve([e2 @ pulse_state(a, PULSE_B, 2 * m) for m in lags], [target(2 * m) for m in lags])
    b_t = np.linalg.solve([e2 @ pulse_state(a, PULSE_T, 2 * m) for m in lags], [target(2 * m - 1) for m in lags])
    c = np.linalg.solve([pulse_state(a, PULSE_B, 2 * m + SAMPLE_T) @ b_b for m in lags],
                        [target(2 * m + 1) for m in lags])
    residual = max(
        max(abs(e2 @ pulse_state(a, PULSE_B, 2 * m) @ b_b - target(2 * m)),
            abs(e2 @ pulse_state(a, PULSE_T, 2 * m) @ b_t - target(2 * m - 1)),
            abs(c @ pulse_state(a, PULSE_B, 2 * m + SAMPLE_T) @ b_b - target(2 * m + 1)),
            abs(c @ pulse_state(a, PULSE_T, 2 * m + SAMPLE_T) @ b_t - target(2 * m)))
        for m in range(1, 21))
    return b_b, b_t, c, target(1), residual


def derive(k=1.0, theta=THETA):
    """The loop with its two input coefficients set for a DC gain of exactly 1 in each channel."""
    from model.loop import channel_dc_gains

    b_b, b_t, c, z, residual = match(k, theta)
    if residual > 1e-9:
        raise ArithmeticError(f"the T <- T conditions are not met (residual {residual:.2e})")
    loop = Loop(k, theta ** 2 / k, 1.0, 0.0, b_b, b_t, c, 1.0, z)
    # channel gains are linear in the two input coefficients
    gains = np.column_stack([channel_dc_gains(dataclasses.replace(loop, k_in1=k_in1, k_in2=k_in2))
                             for k_in1, k_in2 in ((1.0, 0.0), (0.0, 1.0))])
    k_in1, k_in2 = np.linalg.solve(gains, [1.0, 1.0])
    return dataclasses.replace(loop, k_in1=float(k_in1), k_in2=float(k_in2))


# Scaling and components

X1_V = 0.25        # x1, volts differential per code unit
X2_V = 0.20        # x2
SUMMER_V = 0.15    # summer output, volts differential per code unit (one LSB)
R_INPUT = 40e3     # int1's input resistance per side as the source sees it, with its 0.5 kohm
R_SOURCE = 0.5e3
R_INT2 = 40e3      # int1 to int2
TRIM_AIM = 0.984   # R*C aimed at this share of nominal at 27 C
TRIM_FIXED = 0.648  # integrating capacitor at rc_trim = 0, share of nominal
TRIM_STEP = 0.022   # one rc_trim step, share of nominal; code 16 is nominal


def input_resistors(r_in1, r_in2, source=R_SOURCE):
    """On-chip resistors of the two input paths that share one source resistance per side.

    The pin sits at v_s / (1 + R_s/R_1 + R_s/R_2), so each path's resistance as the source sees it is
    R_1 + R_s (1 + R_1/R_2) and R_2 + R_s (1 + R_2/R_1).
    """
    chip1, chip2 = r_in1 - source, r_in2 - source
    for _ in range(50):
        chip1 = r_in1 - source * (1 + chip1 / chip2)
        chip2 = r_in2 - source * (1 + chip2 / chip1)
    return chip1, chip2


def components(loop):
    """Nominal resistor, capacitor and DAC unit values, and summer weights, for the scaled states.

    c1 and c2 are the nominal integrating capacitors; on chip each is a fixed part and a 5-bit array,
    C(code) = C (TRIM_FIXED + TRIM_STEP code), and the code is chosen so that R*C sits near TRIM_AIM.
    """
    c1 = TS * FULL_SCALE_V / (X1_V * loop.k_in1 * R_INPUT)          # R_in1 C1 = Ts FS / (x1 k_in1)
    c2 = TS * X1_V / (X2_V * loop.k * R_INT2)                       # R_k C2 = Ts x1 / (x2 k)
    r_g = TS * X2_V / (X1_V * loop.g * c1)                          # R_g C1 = Ts x2 / (x1 g)
    r_in2 = TS * FULL_SCALE_V / (X2_V * abs(loop.k_in2) * c2)       # R_in2 C2 = Ts FS / (x2 |k_in2|)
    r_in1_chip, r_in2_chip = input_resistors(R_INPUT, r_in2)
    # two units per DAC; one code unit moves the differential current by 2 I_unit for a pulse of Ts
    unit = {
        "dac_b_int1": c1 * X1_V * loop.b_b[0] / (2 * TS),
        "dac_t_int1": c1 * X1_V * loop.b_t[0] / (2 * TS),
        "dac_b_int2": c2 * X2_V * loop.b_b[1] / (2 * TS),
        "dac_t_int2": c2 * X2_V * loop.b_t[1] / (2 * TS),
    }
    return {
        "r_in1_chip": r_in1_chip,
        "r_in2_chip": r_in2_chip,
        "r_g": r_g,
        "r_k": R_INT2,
        "c1": c1,
        "c2": c2,
        "c1_fixed": c1 * TRIM_FIXED,
        "c1_step": c1 * TRIM_STEP,
        "c2_fixed": c2 * TRIM_FIXED,
        "c2_step": c2 * TRIM_STEP,
        **unit,
        "summer_b_x2": SUMMER_V * loop.c_b / X2_V,
        "summer_t_x1": SUMMER_V * loop.c[0] / X1_V,
        "summer_t_x2": SUMMER_V * loop.c[1] / X2_V,
        "summer_t_z_v": SUMMER_V * loop.z,
        "threshold_v": SUMMER_V / 2,
        "resonance_hz": math.sqrt(loop.g * loop.k) / (2 * math.pi * TS),
    }
