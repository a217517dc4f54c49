"""Phase margin of a loop gain T(f), given as frequency, real and imaginary part.

T is the return ratio with the sign that makes it positive at low frequency for negative feedback, so the
closed loop goes as 1/(1 + T). The margin is 180 degrees plus the phase of T where |T| first falls through 1.
"""

import math

import numpy as np


class LoopGainError(ValueError):
    pass


def read_wrdata(path):
    """(f, T) from an ngspice 'wrdata FILE lg' of one complex vector: columns frequency, real, imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopGainError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise LoopGainError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns; expected frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, gain):
    """(margin in degrees, unity-gain frequency in Hz)."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopGainError("frequency and gain must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopGainError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopGainError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopGainError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, so the loop never has gain")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopGainError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz: sweep higher")
    cross = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * math.floor((phase[0] + math.pi) / (2 * math.pi))
    if not -150 < math.degrees(phase[0]) < 60:
        raise LoopGainError(f"T's phase at the lowest frequency is {math.degrees(phase[0]):.0f} deg: "
                            "the loop is positive feedback there, or the return ratio has the wrong sign")
    # log-linear interpolation between the two points around |T| = 1
    low, high = cross - 1, cross
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_f = math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low]))
    at = phase[low] + share * (phase[high] - phase[low])
    margin = 180.0 + math.degrees(at)
    if margin > 180.0:
        raise LoopGainError(f"T leads by {math.degrees(at):.0f} deg where |T| falls through 1: its phase rose with "
                            "falling gain, so the return ratio has right-half-plane poles and the break leaves a "
                            "feedback path closed")
    return margin, math.exp(log_f)
