"""sndr bench: the loop model's SNDR at the corner, from the corner's own block runs.

The rc_trim code comes from goava.trim's search on rcmon alone at 27 C, as a system trims at test. At the
corner's temperature and with that code, the decks in benches/sndr measure each error the model takes:
the integrators' transfers in place (fitted for R*C, leak and lag), every DAC's charge per RZ window and
its change with vdd, both quantizers' thresholds, op-amp 1's PSRR, and .noise estimates of window-edge
jitter and input noise. model.errors then gives the SNDR and each error term alone.

With --integrators it runs the trim search and the integrators' deck alone and prints their R*C fits (the
rc_fit bench): the figures by which the model's R*C terms move, in 1 to 2 minutes where the whole bench
takes 10 to 14 (CI run of 2026-12-23).
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from goava import trim  # noqa: E402
from model import errors  # noqa: E402
from model.derive import TS, components, derive  # noqa: E402
from run_decks import FIGURE, body, ngspice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "sndr"
NOMINAL = components(derive())
# int1: R_in with the source's 0.5 kohm times C1; int2: R_k times C2 (rc_trim 16, tt, 27 C)
TAU = (NOMINAL["r_in1_chip"] + 500.0) * NOMINAL["c1"], NOMINAL["r_k"] * NOMINAL["c2"]
# the input-resistor unit (res_high_po_0p69, l 82.62) at tt, 27 C
R_UNIT_OHM = NOMINAL["r_in1_chip"]
DACS = {"b1": "dac_b_int1", "t1": "dac_t_int1", "b2": "dac_b_int2", "t2": "dac_t_int2"}
UNITS = ("b1a", "b1b", "t1a", "t1b", "b2a", "b2b", "t2a", "t2b")
POINTS = 9               # integ.sp: ac dec 4 from 100 kHz to 10 MHz
FIT_RESIDUAL = 0.02      # largest RMS relative misfit of a transfer
VGI_DRIFT_MV = 1.0       # gate line movement over the windows read: 0.5% of a unit's current
RC_RANGE = (0.7, 1.4)    # R*C the fit may find: the kit spreads 0.76 to 1.27 of nominal untrimmed
CODE_MV = 150.0          # one code at a quantizer's input
SEARCH_STEPS = 9         # cmp.sp: halvings of each threshold search
STEP_LIMIT = 10.2e-12    # longest step within GUIDE_SPAN of a comparator clock's rise
GUIDE_SPAN = 0.3e-9
RIPPLE_MV = 30.0
RIPPLE_HZ = 1e6
RECORD = 2 ** 16


class BenchError(RuntimeError):
    pass


def figures(log, names):
    """The named figures a deck printed as 'name = number'; a missing, repeated, garbled or infinite one raises."""
    found = {}
    for key, value, *_ in FIGURE.findall(log):
        found.setdefault(key, []).append(value)
    result = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=.*$", log)
        values = found.get(name, [])
        if not lines:
            raise BenchError(f"no '{name} = ' line")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} '{name} = ' lines")
        if len(values) != 1:
            raise BenchError(f"'{lines[0].strip()}' is not a number")
        number = float(values[0])
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        result[name] = number
    return result


def parameters(printed):
    """The model's Parameters from the figures this bench prints, as a datasheet script reads them back."""
    try:
        dac = {key: (printed[f"dac_{key}_plus"], printed[f"dac_{key}_minus"], printed[f"dac_{key}_zero"])
               for key in DACS}
        thresholds = {q: (printed[f"offset_{q}_low"] - 0.5, printed[f"offset_{q}_high"] + 0.5) for q in "bt"}
        params = errors.Parameters(
            rc_scale=(printed["int1_rc_scale"], printed["int2_rc_scale"]),
            leak=(printed["int1_leak"], printed["int2_leak"]), lag_ns=(printed["int1_lag_ns"], printed["int2_lag_ns"]),
            dac=dac, thresholds=thresholds, dac_supply_per_v=printed["dac_supply_per_v"],
            psrr1_db=printed["psrr1_db"], jitter_ps=printed["jitter_ps"],
            noise_v_rthz=printed["noise_nv_rthz"] * 1e-9, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ)
    except KeyError as missing:
        raise BenchError(f"no figure {missing}") from None
    errors.check(params)
    return params


def transfer(params, frequency, tau):
    """1/((s tau r + leak)(1 + s lag)), params = (r, leak, lag in ns)."""
    scale, leak, lag = params
    s = 2j * np.pi * np.asarray(frequency, float)
    return 1.0 / ((s * tau * scale + leak) * (1.0 + s * lag * 1e-9))


def fit_transfer(frequency, response, tau):
    """Fit H(s) = 1/((s tau r + leak)(1 + s lag)) to a measured transfer; returns (r, leak, lag_ns, residual).

    A first guess from the linear fit of 1/H = leak + s (tau r + leak lag) + s^2 tau r lag, then a least-squares
    fit of the relative misfit. Raises when the misfit stays above FIT_RESIDUAL or R*C comes out unphysical.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or frequency.size < 4:
        raise BenchError("a transfer fit needs four or more points, one response a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(frequency <= 0):
        raise BenchError("a transfer point is not finite or its frequency not positive")
    omega = 2 * np.pi * frequency
    inverse = 1.0 / response
    weight = 1.0 / np.abs(inverse)
    # real part: a0 - a2 w^2; imaginary part: a1 w
    matrix = np.vstack([np.column_stack([np.ones_like(omega), np.zeros_like(omega), -omega ** 2]) * weight[:, None],
                        np.column_stack([np.zeros_like(omega), omega, np.zeros_like(omega)]) * weight[:, None]])
    target = np.concatenate([inverse.real * weight, inverse.imag * weight])
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    lag = a2 / a1 if a1 else 0.0
    if a0 and a1 * a1 > 4 * a0 * a2:
        lag = (a1 - math.sqrt(a1 * a1 - 4 * a0 * a2)) / (2 * a0)
    start = ((a1 - a0 * lag) / tau, a0, lag * 1e9)

    def misfit(params):
        error = transfer(params, frequency, tau) / response - 1.0
        return np.concatenate([error.real, error.imag])

    solution = least_squares(misfit, start, x_scale=(1.0, 1e-3, 0.1), method="lm")
    scale, leak, lag_ns = solution.x
    residual = float(np.sqrt(np.mean(np.abs(transfer(solution.x, frequency, tau) / response - 1.0) ** 2)))
    if not all(math.isfinite(x) for x in (scale, leak, lag_ns, residual)):
        raise BenchError("the transfer fit gave a value that is not finite")
    if residual > FIT_RESIDUAL:
        raise BenchError(f"the transfer fit misses by {residual:.1%} RMS (at most {FIT_RESIDUAL:.0%})")
    if not RC_RANGE[0] < scale < RC_RANGE[1]:
        raise BenchError(f"the transfer fit gives R*C at {scale:.3f} of nominal")
    return float(scale), float(leak), float(lag_ns), residual


def dac_levels(charge, nominal_fc, r_ratio):
    """Each DAC's (plus, minus, zero) from its units' charges per window.

    charge[unit] is a list of (outp, outn) charges in fC over the period around windows +1, -1 and two
    zeros of opposite swap state; nominal_fc[dac] is the design's unit charge per window (I_unit Ts) at the
    kit's nominal R; r_ratio the kit's R over nominal, since the DAC's coefficient is its charge over R*C.
    plus and minus are the code's differential charge against the mean of the two zeros, over 2 nominal
    unit charges; zero is the residual of the zero window in which unit a holds outp, over a full code's
    charge.
    """
    levels = {}
    for dac in DACS:
        units = (f"{dac}a", f"{dac}b")
        if any(len(charge.get(unit, ())) != 4 for unit in units):
            raise BenchError(f"DAC {dac} needs both units' charges in four windows")
        windows = [sum(charge[unit][k][0] - charge[unit][k][1] for unit in units) for k in range(4)]
        unit_a = [charge[units[0]][k][0] - charge[units[0]][k][1] for k in range(4)]
        unswapped = 2 if unit_a[2] > unit_a[3] else 3
        middle = (windows[2] + windows[3]) / 2
        full = 2 * nominal_fc[dac] / r_ratio
        plus = (windows[0] - middle) / full
        minus = (middle - windows[1]) / full
        if not (plus > 0 and minus > 0):
            raise BenchError(f"DAC {dac}: +1 and -1 do not give charges of opposite sign")
        zero = (windows[unswapped] - middle) / ((windows[0] - windows[1]) / 2)
        levels[dac] = (plus, minus, zero)
    return levels


def code_spans(charge):
    """Each DAC's differential charge of +1 less that of -1, from windows +1 and -1 (fC)."""
    spans = {}
    for dac in DACS:
        units = (f"{dac}a", f"{dac}b")
        if any(len(charge.get(unit, ())) < 2 for unit in units):
            raise BenchError(f"DAC {dac} needs both units' charges in the +1 and -1 windows")
        spans[dac] = sum((charge[unit][0][0] - charge[unit][0][1]) - (charge[unit][1][0] - charge[unit][1][1])
                         for unit in units)
        if spans[dac] <= 0:
            raise BenchError(f"DAC {dac}: +1 and -1 do not give charges of opposite sign")
    return spans


def dac_charges(values, windows):
    """{unit: [(outp, outn) per window]} from the dac deck's figures, windows by their printed index."""
    return {unit: [(values[f"qp_{unit}_{k}"], values[f"qn_{unit}_{k}"]) for k in windows] for unit in UNITS}


def longest_steps(time, clock, level, span=GUIDE_SPAN):
    """The longest simulator step that reaches into the span after each rise of clock through level."""
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("a step record needs rising times, one clock value each")
    rises = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    if rises.size == 0:
        raise BenchError("the clock never rises through its level")
    longest = []
    for index in rises:
        share = (level - clock[index]) / (clock[index + 1] - clock[index])
        edge = time[index] + share * (time[index + 1] - time[index])
        inside = (time[1:] > edge) & (time[:-1] < edge + span)
        longest.append(float(np.max(np.diff(time)[inside])))
    return longest


def read_steps(path):
    """Time and clock columns of a wrdata file; a missing or garbled file raises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2:
        raise BenchError(f"{path} holds {data.shape[1]} columns, not time and clock")
    return data[:, 0], data[:, 1]


def supply_sensitivity(spans, stepped, dv):
    """Relative change of each DAC's code charge (+1 less -1) per volt of vdd, and their mean."""
    if dv == 0:
        raise BenchError("the supply step is zero")
    per = {dac: (stepped[dac] / spans[dac] - 1) / dv for dac in DACS}
    return per, sum(per.values()) / len(per)


def run(name, header, netlist, folder, before=""):
    """One deck of benches/sndr with the corner's header, the cells and lines of its own in front."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(f"* sndr {name}\n.include {header}\n.include {netlist}\n{before}"
                                 f"{body(DECKS / f'{name}.sp')}\n.end\n")
    return ngspice(work, "run", f"sndr bench {name}")


def read(log, names, label):
    try:
        return figures(log, names)
    except BenchError as error:
        sys.exit(f"sndr bench {label}: {error}")


def integrators(header, netlist, folder, lap):
    """The trim search on rcmon, then int1 and int2 in place at its code: (code, the integ deck's figures, fits)."""
    try:
        code, _ = trim.search(lambda c: trim.simulate(header, netlist, folder / "trim", c))
    except trim.TrimError as error:
        sys.exit(f"sndr bench trim: {error}")
    lap("trim")
    bits = trim.bits(code) + "\n"

    names = ["r_unit_ohm", "psrr1_db", "noise_nv_rthz"]
    names += [f"{kind}_{k}" for k in range(POINTS) for kind in ("f", "int1_re", "int1_im", "int2_re", "int2_im")]
    integ = read(run("integ", header, netlist, folder, bits), names, "integ")
    lap("integ")
    frequency = [integ[f"f_{k}"] for k in range(POINTS)]
    fits = []
    for index, tau in enumerate(TAU, 1):
        response = [complex(integ[f"int{index}_re_{k}"], integ[f"int{index}_im_{k}"]) for k in range(POINTS)]
        try:
            fits.append(fit_transfer(frequency, response, tau))
        except BenchError as error:
            sys.exit(f"sndr bench integ: int{index}: {error}")
    return code, integ, fits


def fit_figures(code, integ, fits):
    """The trim code, the kit's R against nominal and each integrator's fitted transfer, by name."""
    printed = {"trim_code": code, "r_kit_ratio": integ["r_unit_ohm"] / R_UNIT_OHM}
    for index, (scale, leak, lag, residual) in enumerate(fits, 1):
        printed.update({f"int{index}_rc_scale": scale, f"int{index}_leak": leak, f"int{index}_lag_ns": lag,
                        f"int{index}_fit_residual_pct": residual * 100})
    # one code sets both arrays, so the two R*C track
    printed["rc_int2_over_int1"] = fits[1][0] / fits[0][0]
    return printed


def show(printed, spent):
    """Print every figure as 'name = value'; a figure that is not finite fails the bench."""
    if not all(math.isfinite(value) for value in printed.values()):
        bad = [name for name, value in printed.items() if not math.isfinite(value)]
        sys.exit(f"sndr bench: not finite: {', '.join(bad)}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print("sndr bench: " + ", ".join(f"{piece} {seconds:.1f} s" for piece, seconds in spent.items()), file=sys.stderr)


def main(argv):
    if argv not in ([], ["--integrators"]):
        sys.exit("usage: python3 benches/sndr.py [--integrators]")
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)
    clock = time.monotonic()
    spent = {}

    def lap(piece):
        nonlocal clock
        now = time.monotonic()
        spent[piece] = now - clock
        clock = now

    code, integ, fits = integrators(header, netlist, folder, lap)
    if argv:
        show(fit_figures(code, integ, fits), spent)
        return
    printed = fit_figures(code, integ, fits)
    r_ratio = printed["r_kit_ratio"]

    names = ["vdd_0", "vdd_1"] + [f"vgi_{end}_mv_{step}" for end in ("start", "end") for step in (0, 1)]
    names += [f"q{side}_{unit}_{k}" for side in "pn" for unit in UNITS for k in (1, 2, 3, 4, 5, 6)]
    dac = read(run("dac", header, netlist, folder), names, "dac")
    lap("dac")
    nominal_fc = {key: NOMINAL[name] * TS / 1e-15 for key, name in DACS.items()}
    drift = max(abs(dac[f"vgi_end_mv_{step}"] - dac[f"vgi_start_mv_{step}"]) for step in (0, 1))
    if drift > VGI_DRIFT_MV:
        sys.exit(f"sndr bench dac: the gate line vgi moves {drift:.2f} mV while the windows are read "
                 f"(at most {VGI_DRIFT_MV} mV): the units are not settled")
    try:
        levels = dac_levels(dac_charges(dac, (1, 2, 3, 4)), nominal_fc, r_ratio)
        spans = code_spans(dac_charges(dac, (1, 2)))
        per_volt, supply = supply_sensitivity(spans, code_spans(dac_charges(dac, (5, 6))), dac["vdd_1"] - dac["vdd_0"])
    except BenchError as error:
        sys.exit(f"sndr bench dac: {error}")

    names = [f"threshold_{q}_{side}_mv" for q in "bt" for side in ("low", "high")] + ["threshold_search_misses"]
    cmp = read(run("cmp", header, netlist, folder), names, "cmp")
    lap("cmp")
    if cmp["threshold_search_misses"]:
        sys.exit("sndr bench cmp: a threshold search ended at an end of its range")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        steps = [step for index in range(SEARCH_STEPS)
                 for step in longest_steps(*read_steps(folder / "cmp" / f"steps_{index}"), half)]
    except BenchError as error:
        sys.exit(f"sndr bench cmp: {error}")
    guide_misses = sum(step > STEP_LIMIT for step in steps)
    if guide_misses:
        sys.exit(f"sndr bench cmp: {guide_misses} clock edges with a step over {STEP_LIMIT * 1e12:.1f} ps "
                 f"within {GUIDE_SPAN * 1e9:.1f} ns (longest {max(steps) * 1e12:.1f} ps)")
    thresholds = {q: (cmp[f"threshold_{q}_low_mv"] / CODE_MV, cmp[f"threshold_{q}_high_mv"] / CODE_MV) for q in "bt"}

    jitter = read(run("jitter", header, netlist, folder), ["jitter_ps"], "jitter")["jitter_ps"]
    lap("jitter")

    params = errors.Parameters(
        rc_scale=(fits[0][0], fits[1][0]), leak=(fits[0][1], fits[1][1]), lag_ns=(fits[0][2], fits[1][2]),
        dac=levels, thresholds=thresholds, dac_supply_per_v=supply, psrr1_db=integ["psrr1_db"],
        jitter_ps=jitter, noise_v_rthz=integ["noise_nv_rthz"] * 1e-9, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ)
    try:
        # 65,536 samples: at 16,384 the jitter term spreads 0.5 dB from seed to seed
        sndr = errors.sndr_db(params, length=RECORD)
        terms = errors.terms_dbfs(params, length=RECORD)
    except (ValueError, ArithmeticError) as error:
        sys.exit(f"sndr bench model: {error}")
    lap("model")

    printed["cmp_step_longest_ps"] = max(steps) * 1e12
    for key, (plus, minus, zero) in levels.items():
        printed.update({f"dac_{key}_plus": plus, f"dac_{key}_minus": minus, f"dac_{key}_zero": zero,
                        f"dac_{key}_supply_pct_per_v": per_volt[key] * 100})
    printed["dac_supply_per_v"] = supply
    printed["dac_vgi_drift_mv"] = drift
    for q, (low, high) in thresholds.items():
        printed.update({f"offset_{q}_low": low + 0.5, f"offset_{q}_high": high - 0.5})
    printed.update({"psrr1_db": integ["psrr1_db"], "jitter_ps": jitter, "noise_nv_rthz": integ["noise_nv_rthz"],
                    "sndr_db": sndr})
    printed.update({f"term_{name}_dbfs": value for name, value in terms.items()})
    show(printed, spent)


if __name__ == "__main__":
    main(sys.argv[1:])
