"""Time-exact simulation of the continuous-time two-channel loop.

Between events the loop is linear and time-invariant, so each half-Ts interval is one matrix exponential of
the augmented state [x1, x2, input oscillator (2), input DC, v_B, v_T]. In each 2 Ts block:

    t = 0      B samples y_B = c_B x2 and decides v_B; Z adds -Z v_B to T's input at once
    0 .. 1/2   no DAC pulse
    t = 1/2    T samples y_T = c . x - Z v_B and decides v_T
    1/2 .. 1   DAC B
    1 .. 3/2   DAC B and DAC T
    3/2 .. 2   DAC T
"""

import dataclasses

import numpy as np
from scipy.linalg import expm

from model.prototype import quantize

HALF = 0.5
X1, X2, U_COS, U_SIN, U_DC, V_B, V_T = range(7)


@dataclasses.dataclass
class Run:
    codes: np.ndarray       # B, T, B, T, ...
    states: np.ndarray      # x1, x2 at each B sample
    inputs: np.ndarray      # y_B, y_T of each block


def _steps(loop, omega, rc_scale):
    """Transition matrices of the four half-Ts intervals."""
    rate = 1.0 / rc_scale
    system = np.zeros((7, 7))
    system[:2, :2] = loop.a * rate
    system[X1, U_SIN] = system[X1, U_DC] = loop.k_in1 * rate
    system[X2, U_SIN] = system[X2, U_DC] = loop.k_in2 * rate
    system[U_COS, U_SIN], system[U_SIN, U_COS] = -omega, omega
    steps = []
    for on_b, on_t in ((0, 0), (1, 0), (1, 1), (0, 1)):
        phase = system.copy()
        phase[:2, V_B] = -loop.b_b * rate * on_b
        phase[:2, V_T] = -loop.b_t * rate * on_t
        steps.append(expm(phase * HALF))
    return steps


def simulate(loop, blocks, dc=0.0, amplitude=0.0, cycles_per_sample=0.0, rc_scale=1.0, quantizer=quantize):
    """Run the loop from reset (integrators at zero) for `blocks` blocks of two output samples.

    The input is dc + amplitude sin(2 pi cycles_per_sample k) in code units, k counting output samples
    (Ts) from the first B sample. rc_scale is the kit's R*C over nominal: every integrator coefficient
    scales with its inverse.
    """
    omega = 2 * np.pi * cycles_per_sample
    quiet, pulse_b, both, pulse_t = _steps(loop, omega, rc_scale)
    state = np.zeros(7)
    state[U_COS], state[U_DC] = -amplitude, dc
    codes = np.empty(2 * blocks)
    states = np.empty((blocks, 2))
    inputs = np.empty((blocks, 2))
    for n in range(blocks):
        states[n] = state[:2]
        y_b = loop.c_b * state[X2]
        state[V_B] = quantizer(y_b)
        state = quiet @ state
        y_t = loop.c @ state[:2] - loop.z * state[V_B]
        state[V_T] = quantizer(y_t)
        codes[2 * n], codes[2 * n + 1] = state[V_B], state[V_T]
        inputs[n] = y_b, y_t
        state = pulse_t @ (both @ (pulse_b @ state))
    return Run(codes, states, inputs)


def linear(y):
    return y


def channel_dc_gains(loop, blocks=64):
    """Each channel's output (B, T) per unit DC input with the quantizer taken as linear."""
    run = simulate(loop, blocks, dc=1.0, quantizer=linear)
    return run.codes[-2], run.codes[-1]


def dc_gain(loop, blocks=64):
    """The mean output per unit DC input with the quantizer taken as linear (the STF at DC)."""
    return float(np.mean(channel_dc_gains(loop, blocks)))


def channel_gains(loop, cycles_per_sample, blocks=512, settle=64):
    """Complex signal gains of channels B and T at a frequency, quantizer taken as linear.

    Each channel's samples are fitted with a sinusoid at their own output index k (B even, T odd) and
    divided by the input's phasor. A gain difference between the channels puts an image of a tone at f
    at fs/2 - f, (G_B - G_T)/(G_B + G_T) below it.
    """
    amplitude = 1.0
    run = simulate(loop, blocks, amplitude=amplitude, cycles_per_sample=cycles_per_sample, quantizer=linear)
    k = np.arange(2 * blocks)
    omega = 2 * np.pi * cycles_per_sample
    # simulate()'s oscillator gives u = -amplitude sin(omega k), phasor j amplitude
    source = 1j * amplitude
    gains = []
    for first in (0, 1):
        index = k[2 * settle + first::2]
        basis = np.column_stack([np.cos(omega * index), np.sin(omega * index)])
        (a, b), *_ = np.linalg.lstsq(basis, run.codes[index], rcond=None)
        gains.append((a - 1j * b) / source)
    return gains[0], gains[1]


def image_dbc(loop, cycles_per_sample):
    """Level of the image at fs/2 - f against the tone at f, in dBc."""
    gain_b, gain_t = channel_gains(loop, cycles_per_sample)
    return 20 * np.log10(abs(gain_b - gain_t) / abs(gain_b + gain_t))


def predicted_mean(loop, dc, skip, count, rc_scale=1.0):
    """Mean code of `count` samples after `skip`, from integrators released out of reset."""
    run = simulate(loop, (skip + count) // 2 + 1, dc=dc, rc_scale=rc_scale)
    return float(run.codes[skip:skip + count].mean())


# The loop from an arbitrary release, open (replay) or closed

DC, CODE_B, CODE_T, ONE = 2, 3, 4, 5
SEGMENTS = ((0.0, 0.5, 0, 0), (0.5, 1.0, 1, 0), (1.0, 1.5, 1, 1), (1.5, 2.0, 0, 1))


@dataclasses.dataclass
class Release:
    """Where a run leaves reset: `phase` in Ts after the B sample of the block it falls in (0 <= phase < 2),
    the integrators' states then (code units), and the codes of that block decided before it."""

    phase: float = 0.0
    state: tuple = (0.0, 0.0)
    code_b: float = 0.0
    code_t: float = 0.0


class _Propagator:
    """Transition matrices over [x1, x2, dc, v_B, v_T, 1] for spans of one DAC state."""

    def __init__(self, loop, rc_scale, forcing):
        rate = 1.0 / rc_scale
        self.loop = loop
        self.system = np.zeros((6, 6))
        self.system[:2, :2] = loop.a * rate
        self.system[X1, DC] = loop.k_in1 * rate
        self.system[X2, DC] = loop.k_in2 * rate
        self.system[:2, ONE] = forcing
        self.rate = rate
        self.cache = {}

    def __call__(self, span, on_b, on_t):
        key = (round(span, 12), on_b, on_t)
        if key not in self.cache:
            phase = self.system.copy()
            phase[:2, CODE_B] = -self.loop.b_b * self.rate * on_b
            phase[:2, CODE_T] = -self.loop.b_t * self.rate * on_t
            self.cache[key] = expm(phase * span)
        return self.cache[key]


def run_from(loop, blocks, release=Release(), dc=0.0, rc_scale=1.0, codes=None, quantizer=quantize,
             forcing=(0.0, 0.0)):
    """The loop from a release inside block 0 for `blocks` blocks; returns (codes, y), each B, T, B, T, ...

    With `codes` (B, T, B, T, ... from block 0 on) the loop is open: every code is taken from them, as in a
    replay of a transistor run. Without, the quantizer decides every sample after the release. Samples
    before the release read nan in y. `forcing` adds a constant to x1' and x2' (code units per Ts).
    """
    if not 0.0 <= release.phase < 2.0:
        raise ValueError(f"release phase {release.phase} lies outside one block (0 to 2 Ts)")
    if codes is not None and len(codes) < 2 * blocks:
        raise ValueError(f"{len(codes)} codes for {blocks} blocks")
    step = _Propagator(loop, rc_scale, np.asarray(forcing, dtype=float))
    state = np.zeros(6)
    state[:2] = release.state
    state[DC], state[ONE] = dc, 1.0
    state[CODE_B], state[CODE_T] = release.code_b, release.code_t
    if codes is not None:
        state[CODE_B], state[CODE_T] = codes[0], codes[1]
    out = np.full(2 * blocks, np.nan)
    decided = np.empty(2 * blocks)
    decided[0], decided[1] = state[CODE_B], state[CODE_T]
    position = release.phase
    for n in range(blocks):
        for index, at in ((2 * n, 0.0), (2 * n + 1, HALF)):
            if position > at:
                continue
            if at > position:
                state = step(at - position, 0, 0) @ state
                position = at
            if index % 2 == 0:
                y = loop.c_b * state[X2]
                slot = CODE_B
            else:
                y = loop.c @ state[:2] - loop.z * state[CODE_B]
                slot = CODE_T
            out[index] = y
            state[slot] = codes[index] if codes is not None else quantizer(y)
            decided[index] = state[slot]
        for start, end, on_b, on_t in SEGMENTS[1:]:
            if position < end:
                state = step(end - max(position, start), on_b, on_t) @ state
                position = end
        position = 0.0
    return decided, out


def forcing_dc_gains(loop, rc_scale=1.0, blocks=400):
    """Mean code per unit constant forcing of x1' and of x2' (code units per Ts), quantizer taken as linear."""
    gains = []
    for forcing in ((1.0, 0.0), (0.0, 1.0)):
        codes, _ = run_from(loop, blocks, rc_scale=rc_scale, quantizer=linear, forcing=forcing)
        gains.append(float(codes[-2:].mean()))
    return gains


def one_block(loop, state, code_b, code_t, dc, rc_scale=1.0, offset=0.0):
    """x1, x2 one block (2 Ts) on, from `state` at `offset` Ts after a block's B sample, with that
    block's codes; no pulse runs in the first half-Ts, so 0 <= offset < 0.5."""
    if not 0.0 <= offset < HALF:
        raise ValueError(f"offset {offset} lies outside the first half-Ts of a block")
    step = _Propagator(loop, rc_scale, np.zeros(2))
    vector = np.zeros(6)
    vector[:2] = state
    vector[DC], vector[CODE_B], vector[CODE_T], vector[ONE] = dc, code_b, code_t, 1.0
    vector = step(HALF - offset, 0, 0) @ vector
    for start, end, on_b, on_t in SEGMENTS[1:]:
        vector = step(end - start, on_b, on_t) @ vector
    if offset > 0:
        vector = step(offset, 0, 0) @ vector
    return vector[:2]
