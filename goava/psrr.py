"""Power-supply rejection: the differential output per volt of input over the same per volt of supply.

From AC gains (complex or magnitudes) or from two transient records with a tone of known amplitude, read by
a lock-in over whole periods. Only magnitudes count, so a supply tone of either sign gives the same figure.
"""

import math

import numpy as np

from goava.records import RecordError


def tone_amplitude(time, wave, frequency):
    """Peak amplitude of the component of wave at frequency, over the whole periods the record holds."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 16:
        raise RecordError("a tone record needs equal time and value columns of 16 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise RecordError("the record's time must rise and every value be finite")
    periods = math.floor((time[-1] - time[0]) * frequency)
    if periods < 2:
        raise RecordError(f"the record holds {periods} periods of {frequency:g} Hz; two or more are needed")
    end = time[0] + periods / frequency
    grid = np.linspace(time[0], end, 64 * periods, endpoint=False)
    values = np.interp(grid, time, wave)
    return 2 * abs(np.mean(values * np.exp(-2j * math.pi * frequency * (grid - time[0]))))


def psrr_db(input_gain, supply_gain):
    """20 log10 |input gain| / |supply gain|."""
    signal, supply = abs(complex(input_gain)), abs(complex(supply_gain))
    if not (math.isfinite(signal) and math.isfinite(supply)) or signal == 0:
        raise RecordError("the input gain must be finite and not zero")
    if supply == 0:
        raise RecordError("the supply gain is exactly zero, so the rejection is undefined")
    return 20 * math.log10(signal / supply)


def psrr_from_records(input_run, supply_run, frequency):
    """Each run is (time, differential output, applied tone amplitude in volts)."""
    gains = [tone_amplitude(time, out, frequency) / amplitude for time, out, amplitude in (input_run, supply_run)]
    return psrr_db(*gains)


def worst(values):
    """The lowest rejection of several samples (the one that limits)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise RecordError("no finite rejection to choose from")
    return min(values)
