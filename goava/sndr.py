"""SNDR of an output record within a band, from a windowed FFT.

The record should hold a whole number of signal periods (coherent sampling). A 4-term Blackman-Harris
window keeps the signal's leakage under the noise; the signal is taken as the bins within SIGNAL_BINS of the
tone and everything else in the band, less DC, is noise and distortion.
"""

import numpy as np

from goava.records import RecordError

SIGNAL_BINS = 4
DC_BINS = 4


def blackman_harris(length):
    n = np.arange(length)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    phase = 2 * np.pi * n / length
    return a[0] - a[1] * np.cos(phase) + a[2] * np.cos(2 * phase) - a[3] * np.cos(3 * phase)


def coherent_bin(length, rate, frequency):
    """The nearest odd FFT bin to a wanted frequency, and that bin's frequency."""
    index = int(round(frequency * length / rate))
    index += 1 - index % 2
    return index, index * rate / length


def sndr_db(record, rate, signal_hz, band_hz):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 256:
        raise RecordError(f"a record of {record.size} samples is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    if not 0 < signal_hz < band_hz <= rate / 2:
        raise RecordError("the signal must lie inside the band, and the band below half the rate")
    length = len(record)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * blackman_harris(length))) ** 2
    resolution = rate / length
    tone = int(round(signal_hz / resolution))
    edge = int(band_hz / resolution)
    if tone - SIGNAL_BINS <= DC_BINS:
        raise RecordError("the tone is too close to DC for this record length")
    signal = spectrum[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    noise = spectrum[DC_BINS + 1:edge + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise RecordError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)
