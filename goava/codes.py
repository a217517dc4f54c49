"""The output codes of a loop run: sampled at dclk's rising edges from the pins' waveforms.

A record holds the columns time, dclk, dout_b1, dout_b0, dout_t1, dout_t0, valid (volts, on a uniform or
non-uniform time base). Each dclk rise gives two samples, B then T, with code = bit1 + bit0 - 1.
"""

import dataclasses

import numpy as np

from goava.records import RecordError, read_columns, rising_time

COLUMNS = ("time", "dclk", "dout_b1", "dout_b0", "dout_t1", "dout_t0", "valid")


@dataclasses.dataclass
class Codes:
    times: np.ndarray          # dclk rises
    codes: np.ndarray          # B, T, B, T, ... one pair per rise
    unstable: np.ndarray       # per rise: a code pin moved within the stability window
    bad_thermometer: np.ndarray  # per sample: bit1 high and bit0 low
    valid_at: float            # time valid rose (nan if it never did)


def crossings(time, wave, level, rising=True):
    """Times at which wave passes level upward (or downward), interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def read_record(path, vdd):
    data = rising_time(read_columns(path, len(COLUMNS), minimum_rows=16), path)
    if np.any(data[:, 1:] < -0.3 * vdd) or np.any(data[:, 1:] > 1.3 * vdd):
        raise RecordError(f"{path}: a pin lies outside the supply range, so the record is not one of pin voltages")
    return data


def sample(data, vdd, window=10e-9):
    """Codes at each dclk rise. A code pin crossing vdd/2 within window of a rise counts as unstable."""
    time, dclk, *bits, valid = data.T
    half = vdd / 2
    rises = crossings(time, dclk, half)
    if len(rises) < 2:
        raise RecordError("dclk rises fewer than twice in the record")
    moves = np.sort(np.concatenate([crossings(time, bit, half, rising) for bit in bits for rising in (True, False)]))
    near = np.searchsorted(moves, np.stack([rises - window, rises + window]))
    unstable = near[1] > near[0]
    levels = np.array([np.interp(rises, time, bit) > half for bit in bits])
    b1, b0, t1, t0 = levels
    codes = np.empty(2 * len(rises))
    codes[0::2] = b1.astype(float) + b0 - 1
    codes[1::2] = t1.astype(float) + t0 - 1
    bad = np.empty(2 * len(rises), dtype=bool)
    bad[0::2], bad[1::2] = b1 & ~b0, t1 & ~t0
    valid_rises = crossings(time, valid, half)
    return Codes(rises, codes, unstable, bad, float(valid_rises[0]) if len(valid_rises) else float("nan"))


def first_valid(codes):
    """Index of the first sample read at a dclk rise after valid rose."""
    if not np.isfinite(codes.valid_at):
        raise RecordError("valid never rose")
    return int(np.searchsorted(codes.times, codes.valid_at)) * 2


def after_valid(codes, skip, count, values=None):
    """`count` samples (of codes, or of a per-sample array) after the first `skip` that follow valid's rise."""
    first = first_valid(codes)
    chosen = (codes.codes if values is None else values)[first + skip:first + skip + count]
    if len(chosen) < count:
        raise RecordError(f"the record holds {len(codes.codes) - first} samples after valid, fewer than {skip + count}")
    return chosen
