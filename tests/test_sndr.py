import numpy as np
import pytest

from goava.records import RecordError
from goava.sndr import coherent_bin, sndr_db

RATE, BAND, LENGTH = 80e6, 2e6, 2 ** 16


def dithered_bitstream(amplitude, seed=3):
    """A 3-level stream of known SNDR: a sine quantized with triangular dither of +-1 LSB.

    The total error of a TPDF-dithered quantizer is white with power 1/4 LSB^2 whatever the input, so the
    in-band SNDR is (A^2 / 2) / (1/4 * 2 B / fs).
    """
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    rng = np.random.default_rng(seed)
    k = np.arange(LENGTH)
    x = amplitude * np.sin(2 * np.pi * index * k / LENGTH)
    dither = rng.random(LENGTH) - rng.random(LENGTH)
    return np.clip(np.round(x + dither), -1, 1), frequency


def test_known_sndr_of_dithered_bitstream():
    stream, frequency = dithered_bitstream(0.45)
    expected = 10 * np.log10((0.45 ** 2 / 2) / (0.25 * 2 * BAND / RATE))
    assert set(np.unique(stream)) <= {-1.0, 0.0, 1.0}
    assert sndr_db(stream, RATE, frequency, BAND) == pytest.approx(expected, abs=0.4)


def test_half_amplitude_costs_six_db():
    loud, frequency = dithered_bitstream(0.45)
    quiet, _ = dithered_bitstream(0.225)
    assert sndr_db(loud, RATE, frequency, BAND) - sndr_db(quiet, RATE, frequency, BAND) == pytest.approx(6.02, abs=0.6)


def test_pure_tone_with_known_noise():
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    rng = np.random.default_rng(5)
    k = np.arange(LENGTH)
    noise = rng.normal(0, 1e-3, LENGTH)
    record = 0.5 * np.sin(2 * np.pi * index * k / LENGTH) + noise
    expected = 10 * np.log10((0.5 ** 2 / 2) / (1e-6 * 2 * BAND / RATE))
    assert sndr_db(record, RATE, frequency, BAND) == pytest.approx(expected, abs=0.3)


def test_distortion_counts_as_noise():
    index, frequency = coherent_bin(LENGTH, RATE, 500e3)
    k = np.arange(LENGTH)
    tone = np.sin(2 * np.pi * index * k / LENGTH)
    record = 0.5 * tone + 0.5e-3 * np.sin(2 * np.pi * 3 * index * k / LENGTH)
    assert sndr_db(record, RATE, frequency, BAND) == pytest.approx(60.0, abs=0.5)


def test_truncated_record_fails():
    stream, frequency = dithered_bitstream(0.45)
    with pytest.raises(RecordError):
        sndr_db(stream[:100], RATE, frequency, BAND)


def test_garbled_record_fails():
    stream, frequency = dithered_bitstream(0.45)
    stream[1000] = np.nan
    with pytest.raises(RecordError):
        sndr_db(stream, RATE, frequency, BAND)


def test_signal_outside_band_fails():
    stream, _ = dithered_bitstream(0.45)
    with pytest.raises(RecordError):
        sndr_db(stream, RATE, 3e6, BAND)
