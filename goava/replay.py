"""Decisions of a loop run read at its own clock edges, checked against their inputs and replayed on the model.

A decision record holds, on the simulator's own time points, the comparator clocks, int_rst, the summer
outputs, the integrator states, the four comparators' preamplifier inputs and the four held outputs
(INTERNAL). Each B clock edge starts a block: B's decision there, T's at the next T clock edge. Pin samples
are mapped to blocks by those edges, and the replay runs the model's loop filter from int_rst's release on
the run's own held codes.
"""

import dataclasses

import numpy as np

from goava.codes import crossings
from goava.records import RecordError, read_columns, rising_time
from model.derive import SUMMER_V, TS, X1_V, X2_V
from model.loop import Release, one_block, run_from
from model.prototype import quantize

INTERNAL = ("time", "ckb", "ckt", "int_rst", "sb", "st", "x1", "x2",
            "in_b1", "in_b0", "in_t1", "in_t0", "qb1", "qb0", "qt1", "qt0")
COMPARATORS = ("b1", "b0", "t1", "t0")
HOLD_READ = TS           # a held code is read one Ts after its clock edge, with its hold latch shut
LAUNCH = 18.75e-9        # a pin pair read at a dclk rise carries the block whose B edge is the last this much before
SETTLED = (0.2, 0.8)     # a held output between these shares of vdd is undecided
MAX_LIMIT_LSB = 0.25     # the loop filter's error budget at one sample (benches/loop.py)
RMS_LIMIT_LSB = 0.1


@dataclasses.dataclass
class Decisions:
    b_times: np.ndarray      # B clock edges, one a block
    t_times: np.ndarray      # T clock edges
    summer: np.ndarray       # (blocks, 2): sB at B's edge, sT at T's edge, volts differential
    inputs: np.ndarray       # (blocks, 4): preamplifier inputs of B1, B0, T1, T0 at their edges, volts
    bits: np.ndarray         # (blocks, 4): held outputs read HOLD_READ after the edge
    undecided: np.ndarray    # (blocks, 4): held output near mid-rail at that read
    release_at: float        # int_rst's fall
    release_state: tuple     # x1, x2 at the release, code units

    @property
    def codes(self):
        """B, T, B, T, ... with code = bit1 + bit0 - 1."""
        b = self.bits[:, 0].astype(float) + self.bits[:, 1] - 1
        t = self.bits[:, 2].astype(float) + self.bits[:, 3] - 1
        return np.column_stack([b, t]).ravel()

    @property
    def illegal(self):
        """Blocks' held pairs with bit1 high and bit0 low: B, T, B, T, ..."""
        return np.column_stack([self.bits[:, 0] & ~self.bits[:, 1], self.bits[:, 2] & ~self.bits[:, 3]]).ravel()

    def release(self):
        """Block of the release and the model's Release (phase, state, codes already decided in it)."""
        block = int(np.searchsorted(self.b_times, self.release_at, side="right")) - 1
        if block < 0:
            raise RecordError("int_rst fell before the first B clock edge in the record")
        phase = (self.release_at - self.b_times[block]) / TS
        if phase >= 2.0:
            raise RecordError(f"int_rst fell {phase:.2f} Ts after the last B edge before it: a B edge is missing")
        code_b, code_t = self.codes[2 * block], self.codes[2 * block + 1]
        return block, Release(phase, self.release_state, code_b, code_t)


def read_decisions(path, vdd):
    data = rising_time(read_columns(path, len(INTERNAL), minimum_rows=16), path)
    wave = dict(zip(INTERNAL, data.T))
    time = wave["time"]
    half = vdd / 2
    b_edges = crossings(time, wave["ckb"], half)
    t_edges = crossings(time, wave["ckt"], half)
    falls = crossings(time, wave["int_rst"], half, rising=False)
    if not len(falls):
        raise RecordError(f"{path}: int_rst never fell")
    # the clocks start up irregularly as vddl comes up after power-down: skip edges until they are a
    # block apart, and after that every one must be
    spacing = np.abs(np.diff(b_edges) - 2 * TS) < 0.25 * TS
    first = int(np.argmax(spacing)) if spacing.any() else len(b_edges)
    b_edges = b_edges[first:]
    b_times, t_times = [], []
    for edge in b_edges:
        later = t_edges[(t_edges > edge) & (t_edges < edge + 2 * TS)]
        if len(later) and later[0] + HOLD_READ <= time[-1]:
            b_times.append(edge)
            t_times.append(later[0])
    if len(b_times) < 2:
        raise RecordError(f"{path}: fewer than two B edges each followed by a T edge")
    b_times, t_times = np.array(b_times), np.array(t_times)
    if np.any(np.diff(b_times) < 1.5 * TS) or np.any(np.diff(b_times) > 2.5 * TS):
        raise RecordError(f"{path}: B clock edges are not one block (2 Ts) apart")
    summer = np.column_stack([np.interp(b_times, time, wave["sb"]), np.interp(t_times, time, wave["st"])])
    edge_of = {"b1": b_times, "b0": b_times, "t1": t_times, "t0": t_times}
    inputs = np.column_stack([np.interp(edge_of[name], time, wave["in_" + name]) for name in COMPARATORS])
    held = np.column_stack([np.interp(edge_of[name] + HOLD_READ, time, wave["q" + name]) for name in COMPARATORS])
    low, high = SETTLED
    state = (float(np.interp(falls[0], time, wave["x1"])) / X1_V, float(np.interp(falls[0], time, wave["x2"])) / X2_V)
    return Decisions(b_times, t_times, summer, inputs, held > half, (held > low * vdd) & (held < high * vdd),
                     float(falls[0]), state)


def clocked(time, clock, inputs, held, vdd, read_after):
    """A comparator's decisions: its input at each rising clock edge and its held output read_after it."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges + read_after <= time[-1]]
    return edges, np.interp(edges, time, inputs), np.interp(edges + read_after, time, held)


def count_errors(inputs, held, vdd, band):
    """Decisions (held outputs, volts) at odds with the sign of their inputs beyond +-band, or left near
    mid-rail; returns (errors, judged)."""
    inputs, held = np.asarray(inputs), np.asarray(held)
    low, high = SETTLED
    outside = np.abs(inputs) > band
    undecided = (held > low * vdd) & (held < high * vdd)
    wrong = outside & (((held > vdd / 2) != (inputs > 0)) | undecided)
    return int(wrong.sum()), int(outside.sum())


def decision_errors(decisions, band, since=None):
    """Decisions whose held bit disagrees with the sign of their own preamplifier input beyond +-band (volts),
    and undecided ones beyond it; blocks whose B edge precedes `since` are left out. Returns (errors, counted)."""
    keep = np.ones(len(decisions.b_times), bool) if since is None else decisions.b_times >= since
    inputs, bits, undecided = decisions.inputs[keep], decisions.bits[keep], decisions.undecided[keep]
    outside = np.abs(inputs) > band
    wrong = outside & ((bits != (inputs > 0)) | undecided)
    return int(wrong.sum()), int(outside.sum())


def block_of_pins(decisions, rises):
    """Block carried by the pin pair read at each dclk rise: the last B edge at least LAUNCH before it."""
    block = np.searchsorted(decisions.b_times, np.asarray(rises) - LAUNCH, side="right") - 1
    return block


def pin_samples(decisions, rises):
    """Decision-sample index (2 block + 0 for B, + 1 for T) of each pin sample, B, T, B, T, ..."""
    block = block_of_pins(decisions, rises)
    index = np.empty(2 * len(block), dtype=int)
    index[0::2], index[1::2] = 2 * block, 2 * block + 1
    return index


def code_disagreements(codes, y, band):
    """Codes that differ from the 3-level decision on their own sampled input y (code units), counted only
    where y lies more than band from both thresholds."""
    y = np.asarray(y)
    far = (np.abs(y - 0.5) > band) & (np.abs(y + 0.5) > band)
    expected = np.array([quantize(value) for value in y])
    return int((far & (expected != np.asarray(codes))).sum())


@dataclasses.dataclass
class Replay:
    residual: np.ndarray     # measured minus model, code units, over the chosen samples (fit removed)
    raw: np.ndarray          # the same before the fit
    start: tuple             # fitted state error at the release, x1 and x2 (code units)
    forcing: tuple           # fitted constant x1', x2' error (code units per Ts)


def replay(loop, release, codes, measured, dc, rc_scale, chosen):
    """The model's linear loop filter driven by a run's own codes from its release, against what it measured.

    codes and measured (y in code units) run B, T, B, T, ... from the block of the release; chosen indexes
    the samples judged. Four nuisance terms are fitted by least squares over the chosen samples and taken
    out: the integrators' state error at the release, and a constant error in each integrator's input (an
    offset or a DAC level's mean error). Each of them leaves the loop filter itself unchanged.
    """
    blocks = len(codes) // 2
    codes = np.asarray(codes)[:2 * blocks]
    measured = np.asarray(measured)[:2 * blocks]
    _, model = run_from(loop, blocks, release, dc=dc, rc_scale=rc_scale, codes=codes)
    chosen = np.asarray(chosen)
    if np.any(np.isnan(model[chosen])) or np.any(np.isnan(measured[chosen])):
        raise RecordError("a chosen sample lies before the release or was not measured")
    zeros = np.zeros(2 * blocks)
    basis = []
    for state, forcing in (((1.0, 0.0), (0.0, 0.0)), ((0.0, 1.0), (0.0, 0.0)),
                           ((0.0, 0.0), (1.0, 0.0)), ((0.0, 0.0), (0.0, 1.0))):
        unit = Release(release.phase, state, 0.0, 0.0)
        basis.append(run_from(loop, blocks, unit, rc_scale=rc_scale, codes=zeros, forcing=forcing)[1][chosen])
    basis = np.column_stack(basis)
    raw = measured[chosen] - model[chosen]
    weights, *_ = np.linalg.lstsq(basis, raw, rcond=None)
    return Replay(raw - basis @ weights, raw, tuple(weights[:2]), tuple(weights[2:]))


SELECTS = ("time", "qb1", "qb0", "qt1", "qt0", "selab", "selbb", "selat", "selbt")
EXPECTED_UNITS = {1: ((1, 1),), -1: ((0, 0),), 0: ((1, 0), (0, 1))}


def select_errors(path, decisions, vdd):
    """RZ windows whose unit selects, read in the window's middle (one Ts after the decision's clock edge),
    disagree with the held code then: +1 puts both units on outp, -1 both on outn, 0 one each side.
    Returns (errors, windows checked)."""
    data = rising_time(read_columns(path, len(SELECTS), minimum_rows=16), path)
    wave = dict(zip(SELECTS, data.T))
    time, half = wave["time"], vdd / 2
    wrong, checked = 0, 0
    for edges, bits, units in ((decisions.b_times, ("qb1", "qb0"), ("selab", "selbb")),
                               (decisions.t_times, ("qt1", "qt0"), ("selat", "selbt"))):
        middle = edges + HOLD_READ
        middle = middle[(middle >= time[0]) & (middle <= time[-1])]
        code = sum((np.interp(middle, time, wave[bit]) > half).astype(int) for bit in bits) - 1
        pair = [(np.interp(middle, time, wave[unit]) > half).astype(int) for unit in units]
        for value, a, b in zip(code, *pair):
            wrong += (a, b) not in EXPECTED_UNITS[int(value)]
        checked += len(middle)
    if not checked:
        raise RecordError(f"{path}: no RZ window lies in the record")
    return wrong, checked


def block_weights(decisions, path, loop, dc, rc_scale, lag=2e-9):
    """Each DAC's weight into each integrator and a constant error at each, from one-block predictions.

    From the integrators' states read `lag` after each B clock edge (no DAC pulse runs then), the model
    runs one block on that block's codes; what it misses at the next block is fitted, for x1 and x2
    apart, by a constant and terms in v_B and v_T. Returns the weight errors of B and T into int1 and
    int2 as shares of the model's (a low DAC gives a negative share) and the constant errors (code
    units per Ts), with the RMS of what the fit leaves.
    """
    data = rising_time(read_columns(path, len(INTERNAL), minimum_rows=16), path)
    wave = dict(zip(INTERNAL, data.T))
    time = wave["time"]
    first = int(np.searchsorted(decisions.b_times, decisions.release_at)) + 1
    rows, errors = [], []
    for n in range(first, len(decisions.b_times) - 1):
        start, end = decisions.b_times[n] + lag, decisions.b_times[n + 1] + lag
        if end > time[-1]:
            break
        state = (np.interp(start, time, wave["x1"]) / X1_V, np.interp(start, time, wave["x2"]) / X2_V)
        later = np.array([np.interp(end, time, wave["x1"]) / X1_V, np.interp(end, time, wave["x2"]) / X2_V])
        code_b, code_t = decisions.codes[2 * n], decisions.codes[2 * n + 1]
        predicted = one_block(loop, state, code_b, code_t, dc, rc_scale, lag / TS)
        rows.append([1.0, code_b, code_t])
        errors.append(later - predicted)
    if len(rows) < 8:
        raise RecordError("fewer than 8 blocks after the release to fit the DAC weights on")
    rows, errors = np.array(rows), np.array(errors)
    fit, *_ = np.linalg.lstsq(rows, errors, rcond=None)
    left = float(np.sqrt(np.mean((errors - rows @ fit) ** 2)))
    # the model takes b v from x'; a circuit's extra weight d shows as -d v in what the model misses
    shares = {"b_int1": -fit[1, 0] / loop.b_b[0], "t_int1": -fit[2, 0] / loop.b_t[0],
              "b_int2": -fit[1, 1] / loop.b_b[1], "t_int2": -fit[2, 1] / loop.b_t[1]}
    return shares, (fit[0, 0] / 2, fit[0, 1] / 2), left


def dac_shares(decisions, path, loop, dc, rc_scale, since, until, lag=2e-9):
    """The integrators' DAC charge as a share of the model's, over the blocks whose B edge lies in
    [since, until): int1's units and int2's units, each one factor for both channels.

    From the integrators' states read `lag` after each B clock edge, the model runs one block with no
    code and with each integrator's DACs alone; the measured move beyond the codeless one is fitted by
    the two DAC responses. A DAC whose units are still waking shows as a share below 1.
    """
    data = rising_time(read_columns(path, len(INTERNAL), minimum_rows=16), path)
    wave = dict(zip(INTERNAL, data.T))
    time = wave["time"]
    only1 = dataclasses.replace(loop, b_b=loop.b_b * [1.0, 0.0], b_t=loop.b_t * [1.0, 0.0])
    only2 = dataclasses.replace(loop, b_b=loop.b_b * [0.0, 1.0], b_t=loop.b_t * [0.0, 1.0])
    rows, moves = [], []
    for n in range(len(decisions.b_times) - 1):
        start, end = decisions.b_times[n] + lag, decisions.b_times[n + 1] + lag
        if decisions.b_times[n] < since or decisions.b_times[n] >= until or end > time[-1]:
            continue
        if decisions.b_times[n] <= decisions.release_at:
            continue
        state = (np.interp(start, time, wave["x1"]) / X1_V, np.interp(start, time, wave["x2"]) / X2_V)
        later = np.array([np.interp(end, time, wave["x1"]) / X1_V, np.interp(end, time, wave["x2"]) / X2_V])
        code_b, code_t = decisions.codes[2 * n], decisions.codes[2 * n + 1]
        quiet = one_block(loop, state, 0.0, 0.0, dc, rc_scale, lag / TS)
        first = one_block(only1, state, code_b, code_t, dc, rc_scale, lag / TS) - quiet
        second = one_block(only2, state, code_b, code_t, dc, rc_scale, lag / TS) - quiet
        rows += [[first[0], second[0]], [first[1], second[1]]]
        moves += list(later - quiet)
    rows = np.array(rows)
    if len(rows) < 16 or np.linalg.matrix_rank(rows) < 2:
        raise RecordError("too few blocks with codes in the span to fit the DAC shares on")
    (int1, int2), *_ = np.linalg.lstsq(rows, np.array(moves), rcond=None)
    return float(int1), float(int2)
