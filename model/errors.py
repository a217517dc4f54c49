"""The loop of model/loop.py with the circuit's errors, each entering where it acts, and its SNDR.

Each 2 Ts block is two transition matrices over one augmented state (integrators, op-amp lags, input and
ripple oscillators, held noise samples and DAC pulses), so every error that scales a pulse (level, channel,
jitter, ripple) scales that pulse's weight in the block. The error budget's terms are each error alone: an
injected error through the ideal loop with its quantizer taken as linear, or for the integrators and the
thresholds, the in-band noise of the loop built with them.
"""

import dataclasses
import functools
import math

import numpy as np

from goava.sndr import DC_BINS, SIGNAL_BINS, blackman_harris, coherent_bin
from goava.sndr import sndr_db as record_sndr_db
from model.derive import FULL_SCALE_V, R_SOURCE, TS, components, derive

RATE = 1 / TS
SETTLE = 1024                  # samples dropped before the record, as in python3 -m model
HALF = 0.5
DACS = ("b1", "t1", "b2", "t2")
QUANTIZERS = ("b", "t")
TERMS = ("quantization", "integrators", "dac_levels", "channel_mismatch", "thresholds", "jitter", "thermal",
         "ripple_opamp1", "ripple_dac")


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The circuit's errors at one corner and sample, as the sndr bench's block runs measure them.

    tau is each integrator's own nominal R*C (TAU: int1's input path with the source's 0.5 kohm times C1,
    24.9 ns; int2's R_k times C2, 15.6 ns), so int1's pole sits at leak / (2 pi rc_scale tau), 20 kHz for
    a leak of 1/316.
    """
    rc_scale: tuple = (1.0, 1.0)     # int1, int2: R*C as built (trim code and temperature included) over nominal
    leak: tuple = (0.0, 0.0)         # int1, int2: H(s) = 1/((s tau + leak)(1 + s lag)); leak ~ 1/A of the op-amp in place
    lag_ns: tuple = (0.0, 0.0)       # int1, int2: the op-amp's output pole in place, as a time constant (finite bandwidth)
    dac: dict = None                 # {"b1", "t1", "b2", "t2"} -> (plus, minus, zero): charge per RZ window of code +1 and
                                     # of code -1 over nominal (both positive, 1.0 nominal), and a zero code's residual over a
                                     # full code's charge, whose sign alternates at every zero code (the units swap); None: ideal
    z_scale: float = 1.0             # DAC Z's step per code over the design's
    thresholds: dict = None          # {"b": (low, high), "t": (low, high)} in code units at the quantizer input (ideal -0.5, 0.5)
    dac_supply_per_v: float = 0.0    # relative change of every DAC's charge per window per volt of vdd (at 1 MHz)
    psrr1_db: float = math.inf       # op-amp 1's differential PSRR at 1 MHz: vdd's ripple reaches int1 as ripple / PSRR at its input
    jitter_ps: float = 0.0           # rms jitter of each RZ window edge, edges independent (.noise estimate)
    noise_v_rthz: float = 0.0        # thermal noise referred to the differential input, V/sqrt(Hz) (.noise estimate)
    ripple_mv: float = 0.0           # vdd ripple, peak (the rows: 30 mV at 1 MHz)
    ripple_hz: float = 1e6


# Parameter checks

def _number(name, value, low=-math.inf, above=None, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} is {value!r}, not a number")
    value = float(value)
    if math.isnan(value) or value == -math.inf or (value == math.inf and not infinite):
        raise ParameterError(f"{name} is {value}")
    if value < low or (above is not None and value <= above):
        raise ParameterError(f"{name} = {value} is out of range")
    return value


def _pair(name, value, **limits):
    if not isinstance(value, (tuple, list, np.ndarray)) or len(value) != 2:
        raise ParameterError(f"{name} is {value!r}, not a pair (int1, int2)")
    return tuple(_number(f"{name}[{index}]", item, **limits) for index, item in enumerate(value))


def _table(name, value, keys, size):
    if not isinstance(value, dict) or set(value) != set(keys):
        raise ParameterError(f"{name} must hold exactly {', '.join(keys)}; it is {value!r}")
    rows = {}
    for key in keys:
        row = value[key]
        if not isinstance(row, (tuple, list, np.ndarray)) or len(row) != size:
            raise ParameterError(f"{name}[{key!r}] is {row!r}, not {size} numbers")
        rows[key] = tuple(_number(f"{name}[{key!r}]", item) for item in row)
    return rows


def check(params):
    """The parameters as plain numbers; raises ParameterError on a missing, garbled or impossible value."""
    if not isinstance(params, Parameters):
        raise ParameterError(f"{params!r} is not a Parameters")
    dac = {key: (1.0, 1.0, 0.0) for key in DACS}
    if params.dac is not None:
        dac = _table("dac", params.dac, DACS, 3)
        for key, (plus, minus, _) in dac.items():
            if plus <= 0 or minus <= 0:
                raise ParameterError(f"dac[{key!r}] charges must be positive: {dac[key]}")
    thresholds = {key: (-0.5, 0.5) for key in QUANTIZERS}
    if params.thresholds is not None:
        thresholds = _table("thresholds", params.thresholds, QUANTIZERS, 2)
        for key, (low, high) in thresholds.items():
            if not low < high:
                raise ParameterError(f"thresholds[{key!r}] = ({low}, {high}): low must lie below high")
    return dict(
        rc_scale=_pair("rc_scale", params.rc_scale, above=0.0),
        leak=_pair("leak", params.leak, low=0.0),
        lag=tuple(lag * 1e-9 / TS for lag in _pair("lag_ns", params.lag_ns, low=0.0)),
        dac=dac,
        z_scale=_number("z_scale", params.z_scale, above=0.0),
        thresholds=thresholds,
        dac_supply_per_v=_number("dac_supply_per_v", params.dac_supply_per_v),
        psrr1_db=_number("psrr1_db", params.psrr1_db, infinite=True),
        jitter=_number("jitter_ps", params.jitter_ps, low=0.0) * 1e-12 / TS,
        noise_v_rthz=_number("noise_v_rthz", params.noise_v_rthz, low=0.0),
        ripple_v=_number("ripple_mv", params.ripple_mv, low=0.0) * 1e-3,
        ripple_hz=_number("ripple_hz", params.ripple_hz, above=0.0),
    )


# The loop's matrices

@functools.lru_cache(maxsize=1)
def ideal_loop():
    return derive()


def _nominal_taus():
    nominal = components(ideal_loop())
    return (nominal["r_in1_chip"] + R_SOURCE) * nominal["c1"], nominal["r_k"] * nominal["c2"]


TAU = _nominal_taus()


def expm(matrix):
    """exp(matrix) by scaling and squaring a Taylor series.

    einsum keeps these small products off the threaded BLAS, which for 17 x 17 matrices wakes every core
    and leaves them spinning through the block loop that follows.
    """
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 19):
        term = np.einsum("ij,jk->ik", term, scaled) / order
        result = result + term
    for _ in range(squarings):
        result = np.einsum("ij,jk->ik", result, result)
    return result


class _Matrices:
    """Transition matrices of one block over the augmented state.

    Dynamic part: x1, x2 (op-amp outputs), y1, y2 (the nodes after each op-amp's lag, only where the lag is
    not zero), the input oscillator (cos, sin), the input's DC and op-amp 1's ripple oscillator (cos, sin).
    Held part: the input noise sample of each Ts, and the four DAC pulses' weights (B into int1 and int2,
    T into int1 and int2). Time in Ts; rates 1/rc_scale.
    """

    def __init__(self, loop, values, omega=0.0, ripple_omega=0.0):
        self.loop = loop
        lags = values["lag"]
        names = ["x1", "x2"] + [f"y{index + 1}" for index in range(2) if lags[index] > 0]
        names += ["u_cos", "u_sin", "u_dc", "r_cos", "r_sin"]
        self.size = len(names)
        names += ["n0", "n1", "b1", "b2", "t1", "t2"]
        at = {name: index for index, name in enumerate(names)}
        self.at = at
        outputs = [at["y1"] if lags[0] > 0 else at["x1"], at["y2"] if lags[1] > 0 else at["x2"]]
        self.read1, self.read2 = outputs

        # x_i' = (sum of inputs - leak_i Ts/tau_i x_i) / rc_i,  y_i' = (x_i - y_i) / lag_i
        system = np.zeros((len(names), len(names)))
        rate = [1.0 / scale for scale in values["rc_scale"]]
        inputs = (loop.k_in1, loop.k_in2)
        for row in range(2):
            state = at[f"x{row + 1}"]
            for column in range(2):
                system[state, outputs[column]] += loop.a[row, column] * rate[row]
            system[state, state] -= values["leak"][row] * TS / TAU[row] * rate[row]
            system[state, at["u_sin"]] = system[state, at["u_dc"]] = inputs[row] * rate[row]
            if lags[row] > 0:
                node = at[f"y{row + 1}"]
                system[node, state], system[node, node] = 1.0 / lags[row], -1.0 / lags[row]
        system[at["x1"], at["r_sin"]] = loop.k_in1 * rate[0]
        system[at["u_cos"], at["u_sin"]], system[at["u_sin"], at["u_cos"]] = -omega, omega
        system[at["r_cos"], at["r_sin"]], system[at["r_sin"], at["r_cos"]] = -ripple_omega, ripple_omega

        def segment(noise, on_b, on_t):
            phase = system.copy()
            for row in range(2):
                state = at[f"x{row + 1}"]
                phase[state, at[noise]] = inputs[row] * rate[row]
                phase[state, at[f"b{row + 1}"]] = -loop.b_b[row] * rate[row] * on_b
                phase[state, at[f"t{row + 1}"]] = -loop.b_t[row] * rate[row] * on_t
            return expm(phase * HALF)

        # B's sample to T's; T's sample to the next block (DAC B on 1/2..3/2, DAC T on 1..2)
        first = segment("n0", 0, 0)
        rest = np.einsum("ij,jk,kl->il", segment("n1", 0, 1), segment("n1", 1, 1), segment("n0", 1, 0))
        dynamic = slice(0, self.size)
        self.first = np.ascontiguousarray(first[dynamic, dynamic])
        self.first_noise = np.ascontiguousarray(first[dynamic, at["n0"]])
        self.rest = np.ascontiguousarray(rest[dynamic, dynamic])
        self.rest_noise = np.ascontiguousarray(rest[dynamic][:, [at["n0"], at["n1"]]])
        self.rest_pulses = np.ascontiguousarray(rest[dynamic][:, [at["b1"], at["b2"], at["t1"], at["t2"]]])


# The loop in a block

@dataclasses.dataclass
class Run:
    codes: np.ndarray       # B, T, B, T, ...
    weights: np.ndarray     # each block's pulse weights: B into int1, int2; T into int1, int2
    inputs: np.ndarray      # y_B, y_T of each block
    states: np.ndarray      # x1, x2 (op-amp outputs) and the two nodes that the loop reads, at each B sample


def quantizer(thresholds):
    """A 3-level quantizer with its own two thresholds (low, high), in code units."""
    low, high = thresholds

    def decide(y):
        return 1.0 if y > high else (-1.0 if y < low else 0.0)
    return decide


def _window_scales(values, blocks, seed):
    """Each block's charge scale of window B and window T: edge jitter and the DAC charge's ripple."""
    scales = np.ones((blocks, 2))
    if values["jitter"] > 0:
        edges = np.random.default_rng([seed, 1]).normal(0.0, values["jitter"], (blocks, 4))
        # B on 1/2..3/2, T on 1..2: charge scales by 1 + (delta_end - delta_start) / T
        scales[:, 0] *= 1 + edges[:, 2] - edges[:, 0]
        scales[:, 1] *= 1 + edges[:, 3] - edges[:, 1]
    if values["ripple_v"] > 0 and values["dac_supply_per_v"] != 0:
        block = 2 * np.arange(blocks)
        for column, centre in enumerate((1.0, 1.5)):
            vdd = values["ripple_v"] * np.sin(2 * np.pi * values["ripple_hz"] * TS * (block + centre))
            scales[:, column] *= 1 + values["dac_supply_per_v"] * vdd
    return scales


def _noise(values, blocks, seed):
    """Input noise in code units, one sample per Ts: density over the band at 80 MS/s."""
    if values["noise_v_rthz"] == 0:
        return None
    sigma = values["noise_v_rthz"] * math.sqrt(RATE / 2) / FULL_SCALE_V
    return np.random.default_rng([seed, 2]).normal(0.0, sigma, (blocks, 2))


def _ripple_code(values):
    """Op-amp 1's ripple as a tone at int1's input, peak in code units."""
    if values["ripple_v"] == 0 or math.isinf(values["psrr1_db"]):
        return 0.0
    return values["ripple_v"] / 10 ** (values["psrr1_db"] / 20) / FULL_SCALE_V


def simulate(params, blocks, dc=0.0, amplitude=0.0, cycles_per_sample=0.0, seed=1, loop=None):
    """The loop with the errors of `params`, from reset, for `blocks` blocks of two output samples.

    The input is dc - amplitude sin(2 pi cycles_per_sample k) in code units, k counting output samples
    from the first B sample, as in model.loop.simulate.
    """
    values = check(params)
    loop = ideal_loop() if loop is None else loop
    omega = 2 * np.pi * cycles_per_sample
    ripple_omega = 2 * np.pi * values["ripple_hz"] * TS
    return _run(_Matrices(loop, values, omega, ripple_omega), values, blocks, dc, amplitude,
                _ripple_code(values), seed)


def _run(matrices, values, blocks, dc, amplitude, ripple, seed, linear=None):
    """The block loop. With `linear` (each block's four extra pulse weights) the quantizers pass their
    input on unchanged and every pulse is its code plus that block's extra weight."""
    loop = matrices.loop
    at = matrices.at
    state = np.zeros(matrices.size)
    state[at["u_cos"]], state[at["u_dc"]], state[at["r_cos"]] = -amplitude, dc, ripple
    scales = _window_scales(values, blocks, seed)
    noise = _noise(values, blocks, seed)
    decide_b, decide_t = (quantizer(values["thresholds"][key]) for key in QUANTIZERS)
    dac = values["dac"]
    zero_sign = {"b": 1.0, "t": 1.0}

    def charge(key, code, sign):
        plus, minus, zero = dac[key]
        return plus if code > 0 else (-minus if code < 0 else sign * zero)

    first, first_noise = matrices.first, matrices.first_noise
    rest, rest_noise, rest_pulses = matrices.rest, matrices.rest_noise, matrices.rest_pulses
    z = loop.z * values["z_scale"]
    codes = np.empty(2 * blocks)
    weights = np.empty((blocks, 4))
    inputs = np.empty((blocks, 2))
    states = np.empty((blocks, 4))
    nodes = [at["x1"], at["x2"], matrices.read1, matrices.read2]
    for n in range(blocks):
        states[n] = state[nodes]
        y_b = loop.c_b * state[matrices.read2]
        code_b = y_b if linear is not None else decide_b(y_b)
        state = first @ state
        if noise is not None:
            state += first_noise * noise[n, 0]
        y_t = loop.c[0] * state[matrices.read1] + loop.c[1] * state[matrices.read2] - z * code_b
        code_t = y_t if linear is not None else decide_t(y_t)

        if linear is not None:
            weight = np.array([code_b, code_b, code_t, code_t]) + linear[n]
        else:
            weight = np.array([charge("b1", code_b, zero_sign["b"]), charge("b2", code_b, zero_sign["b"]),
                               charge("t1", code_t, zero_sign["t"]), charge("t2", code_t, zero_sign["t"])])
            if code_b == 0:
                zero_sign["b"] = -zero_sign["b"]
            if code_t == 0:
                zero_sign["t"] = -zero_sign["t"]
        weight[:2] *= scales[n, 0]
        weight[2:] *= scales[n, 1]

        state = rest @ state + rest_pulses @ weight
        if noise is not None:
            state += rest_noise @ noise[n]
        codes[2 * n], codes[2 * n + 1] = code_b, code_t
        weights[n] = weight
        inputs[n] = y_b, y_t
    return Run(codes, weights, inputs, states)


# SNDR and the error terms

def _tone(level_dbfs, tone_hz, band_hz, length):
    if not isinstance(length, (int, np.integer)) or length < 1024:
        raise ParameterError(f"record length {length!r} is too short")
    if not 0 < tone_hz < band_hz <= RATE / 2:
        raise ParameterError("the tone must lie inside the band, and the band below half the rate")
    index, frequency = coherent_bin(length, RATE, tone_hz)
    return 10 ** (_number("level_dbfs", level_dbfs) / 20), index / length, frequency


def _record(params, level_dbfs, tone_hz, band_hz, length, seed, loop=None):
    amplitude, cycles, frequency = _tone(level_dbfs, tone_hz, band_hz, length)
    run = simulate(params, (length + SETTLE) // 2, amplitude=amplitude, cycles_per_sample=cycles, seed=seed,
                   loop=loop)
    return run, frequency


def sndr_db(params, level_dbfs=-3.0, tone_hz=500e3, band_hz=2e6, length=2 ** 14, seed=1):
    """SNDR of the loop with every error of `params`, one coherent tone, over the band."""
    run, frequency = _record(params, level_dbfs, tone_hz, band_hz, length, seed)
    return record_sndr_db(run.codes[SETTLE:SETTLE + length], RATE, frequency, band_hz)


def band_power_dbfs(record, tone_hz, band_hz):
    """In-band power of a record less DC and the tone's bins, against a full-scale sine (0.5 code^2).

    The bins are those that goava.sndr counts as noise, with the same window.
    """
    record = np.asarray(record, dtype=float)
    length = len(record)
    window = blackman_harris(length)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    resolution = RATE / length
    tone = int(round(tone_hz / resolution))
    edge = int(band_hz / resolution)
    power = spectrum[DC_BINS + 1:edge + 1].sum() - spectrum[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    power *= 2 / (length * np.sum(window ** 2))
    return 10 * math.log10(power / 0.5) if power > 0 else -math.inf


def _split_dac(dac):
    """Each DAC pair's channel difference alone, and the rest (levels, zero residuals, common gain)."""
    channel, levels = {}, {}
    for stage in ("1", "2"):
        b, t = dac[f"b{stage}"], dac[f"t{stage}"]
        gain_b, gain_t = (b[0] + b[1]) / 2, (t[0] + t[1]) / 2
        half, mean = (gain_b - gain_t) / 2, (gain_b + gain_t) / 2
        channel[f"b{stage}"], channel[f"t{stage}"] = (1 + half, 1 + half, 0.0), (1 - half, 1 - half, 0.0)
        levels[f"b{stage}"] = (b[0] - gain_b + mean, b[1] - gain_b + mean, b[2])
        levels[f"t{stage}"] = (t[0] - gain_t + mean, t[1] - gain_t + mean, t[2])
    return channel, levels


def terms_dbfs(params, level_dbfs=-3.0, tone_hz=500e3, band_hz=2e6, length=2 ** 14, seed=1):
    """Each error term's in-band power in dBFS, with that error alone on the ideal loop.

    quantization is the ideal loop's in-band noise and distortion. integrators (rc_scale, leak, lag and
    Z's step) and thresholds change the loop filter or the quantizer, so theirs is the whole in-band
    noise of the loop built with them, quantization noise included. The other terms are injected
    errors: each is the in-band power of the ideal loop's response, quantizer taken as linear, to the
    extra charge or input that the error adds (DAC pulses from a run with that error alone). A term
    whose error is absent is -inf.
    """
    values = check(params)
    loop = ideal_loop()
    amplitude, cycles, frequency = _tone(level_dbfs, tone_hz, band_hz, length)
    blocks = (length + SETTLE) // 2
    ideal = Parameters()
    kept = slice(SETTLE, SETTLE + length)

    def noise_of(errors):
        run = simulate(errors, blocks, amplitude=amplitude, cycles_per_sample=cycles, seed=seed, loop=loop)
        return band_power_dbfs(run.codes[kept], frequency, band_hz)

    def response(errors, injected=False):
        """The ideal linear loop driven by what `errors` add: extra pulse charge, input noise, ripple."""
        extra = np.zeros((blocks, 4))
        if injected:
            run = simulate(errors, blocks, amplitude=amplitude, cycles_per_sample=cycles, seed=seed, loop=loop)
            codes = np.repeat(run.codes.reshape(blocks, 2), 2, axis=1)
            extra = run.weights - codes
        own = check(errors)
        own["dac"], own["thresholds"] = check(ideal)["dac"], check(ideal)["thresholds"]
        own["jitter"], own["dac_supply_per_v"] = 0.0, 0.0
        matrices = _Matrices(loop, own, 0.0, 2 * np.pi * own["ripple_hz"] * TS)
        run = _run(matrices, own, blocks, 0.0, 0.0, _ripple_code(own), seed, linear=extra)
        return band_power_dbfs(run.codes[kept], frequency, band_hz)

    terms = dict.fromkeys(TERMS, -math.inf)
    terms["quantization"] = noise_of(ideal)
    loop_filter = Parameters(rc_scale=params.rc_scale, leak=params.leak, lag_ns=params.lag_ns,
                             z_scale=params.z_scale)
    terms["integrators"] = noise_of(loop_filter) if loop_filter != ideal else terms["quantization"]
    if params.thresholds is not None:
        terms["thresholds"] = noise_of(Parameters(thresholds=params.thresholds))
    else:
        terms["thresholds"] = terms["quantization"]
    if params.dac is not None:
        channel, levels = _split_dac(values["dac"])
        terms["channel_mismatch"] = response(Parameters(dac=channel), injected=True)
        terms["dac_levels"] = response(Parameters(dac=levels), injected=True)
    if values["jitter"] > 0:
        terms["jitter"] = response(Parameters(jitter_ps=params.jitter_ps), injected=True)
    if values["noise_v_rthz"] > 0:
        terms["thermal"] = response(Parameters(noise_v_rthz=params.noise_v_rthz))
    if values["ripple_v"] > 0 and not math.isinf(values["psrr1_db"]):
        terms["ripple_opamp1"] = response(Parameters(psrr1_db=params.psrr1_db, ripple_mv=params.ripple_mv,
                                                     ripple_hz=params.ripple_hz))
    if values["ripple_v"] > 0 and values["dac_supply_per_v"] != 0:
        terms["ripple_dac"] = response(Parameters(dac_supply_per_v=params.dac_supply_per_v,
                                                  ripple_mv=params.ripple_mv, ripple_hz=params.ripple_hz),
                                       injected=True)
    return terms


# Small DC inputs

def dc_error(params, dc, skip=96, count=4096, seed=1):
    """Mean code of `count` samples after `skip`, from integrators released out of reset, less the input."""
    if not (isinstance(skip, (int, np.integer)) and isinstance(count, (int, np.integer))) or skip < 0 or count < 1:
        raise ParameterError(f"skip {skip!r} and count {count!r} must be whole numbers, count at least 1")
    run = simulate(params, (skip + count) // 2 + 1, dc=_number("dc", dc), seed=seed)
    return float(run.codes[skip:skip + count].mean()) - dc
