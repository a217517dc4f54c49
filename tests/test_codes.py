import numpy as np
import pytest

from goava.codes import after_valid, first_valid, read_record, sample
from goava.records import RecordError

VDD = 1.8
PERIOD = 25e-9


def record(codes_b, codes_t, valid_period=4, glitch_at=None, step=0.25e-9):
    """Pin waveforms: dclk high 6.25-18.75 ns of each period, codes launched at 18.75 ns (dclk's fall)."""
    periods = len(codes_b)
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    dclk = np.where((phase >= 6.25e-9) & (phase < 18.75e-9), VDD, 0.0)
    launched = np.floor((time - 18.75e-9) / PERIOD).astype(int) + 1     # the code launched at the last fall
    index = np.clip(launched, 0, periods - 1)
    bits = []
    for codes in (codes_b, codes_t):
        codes = np.asarray(codes)[index]
        bits += [np.where(codes >= 1, VDD, 0.0), np.where(codes >= 0, VDD, 0.0)]
    valid = np.where(time >= valid_period * PERIOD, VDD, 0.0)
    if glitch_at is not None:
        near = np.abs(time - (glitch_at * PERIOD + 8e-9)) < 0.5e-9
        bits[0] = np.where(near, VDD - bits[0], bits[0])
    return np.column_stack([time, dclk, *bits, valid])


def test_codes_read_back_in_order():
    rng = np.random.default_rng(1)
    b, t = rng.integers(-1, 2, 40), rng.integers(-1, 2, 40)
    found = sample(record(b, t), VDD)
    # the code launched at the fall of period n is read at the rise of period n + 1
    assert np.array_equal(found.codes[0::2][1:39], b[1:39])
    assert np.array_equal(found.codes[1::2][1:39], t[1:39])
    assert not found.unstable.any() and not found.bad_thermometer.any()


def test_swapped_b_and_t_differ():
    b, t = np.ones(20), -np.ones(20)
    found = sample(record(b, t), VDD)
    assert found.codes[2] == 1 and found.codes[3] == -1


def test_mean_after_valid():
    b = np.array([1, 0] * 200)
    t = np.array([0, 0] * 200)
    found = sample(record(b, t, valid_period=10), VDD)
    chosen = after_valid(found, skip=64, count=256)
    assert chosen.mean() == pytest.approx(0.25)


def test_glitch_near_dclk_is_counted():
    b, t = np.zeros(30), np.zeros(30)
    found = sample(record(b, t, glitch_at=12), VDD)
    assert found.unstable.sum() == 1
    assert found.unstable[12] or found.unstable[13]


def test_truncated_record_fails():
    b, t = np.zeros(100), np.zeros(100)
    found = sample(record(b, t, valid_period=10), VDD)
    with pytest.raises(RecordError):
        after_valid(found, skip=64, count=256)


def test_valid_never_rising_fails():
    b, t = np.zeros(400), np.zeros(400)
    found = sample(record(b, t, valid_period=10 ** 6), VDD)
    with pytest.raises(RecordError):
        after_valid(found, skip=64, count=256)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, record(np.zeros(10), np.zeros(10)))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        read_record(path, VDD)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, record(np.zeros(10), np.zeros(10))[:, :5])
    with pytest.raises(RecordError):
        read_record(path, VDD)


def test_levels_outside_the_supply_fail(tmp_path):
    path = tmp_path / "codes.txt"
    data = record(np.zeros(10), np.zeros(10))
    data[:, 1] *= 1000
    np.savetxt(path, data)
    with pytest.raises(RecordError):
        read_record(path, VDD)


def test_bad_thermometer_code_is_flagged_at_its_sample():
    data = record(np.zeros(12), np.zeros(12))
    time = data[:, 0]
    phase = np.mod(time, PERIOD)
    later = (time > 5 * PERIOD) & (time < 6 * PERIOD)
    data[later & (phase > 1e-9) & (phase < 15e-9), 2] = VDD       # B's bit1 high while bit0 stays high
    data[later & (phase > 1e-9) & (phase < 15e-9), 3] = 0.0       # and bit0 low: an illegal code
    found = sample(data, VDD)
    assert found.bad_thermometer.sum() == 1
    assert found.bad_thermometer[0::2].any() and not found.bad_thermometer[1::2].any()


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.txt", VDD)


def interleaved(b, t):
    pairs = np.empty(2 * len(b))
    pairs[0::2], pairs[1::2] = b, t
    return pairs


@pytest.mark.parametrize("valid_period", [7, 10])
@pytest.mark.parametrize("skip, count", [(0, 40), (6, 30), (64, 256)])
def test_samples_after_valid_are_exactly_the_known_ones(valid_period, skip, count):
    # codes with no period: any offset, factor or skipped skip reads other values
    rng = np.random.default_rng(3 + valid_period)
    b, t = rng.integers(-1, 2, 200), rng.integers(-1, 2, 200)
    found = sample(record(b, t, valid_period=valid_period), VDD)
    # valid rises at the start of period v; the first rise after it (6.25 ns into period v) reads the
    # pair that record() gives index v
    assert first_valid(found) == 2 * valid_period
    expected = interleaved(b, t)[2 * valid_period + skip:2 * valid_period + skip + count]
    assert np.array_equal(after_valid(found, skip, count), expected)
    values = np.arange(len(found.codes))
    assert np.array_equal(after_valid(found, skip, count, values),
                          np.arange(2 * valid_period + skip, 2 * valid_period + skip + count))


def test_valid_rising_just_before_a_dclk_rise_counts_that_rise():
    b, t = np.arange(60) % 3 - 1, (np.arange(60) * 7) % 3 - 1
    data = record(b, t, valid_period=10 ** 6)
    time = data[:, 0]
    data[:, 6] = np.where(time >= 12 * PERIOD + 6.0e-9, VDD, 0.0)
    found = sample(data, VDD)
    assert first_valid(found) == 24
    assert after_valid(found, 0, 2)[0] == b[12] and after_valid(found, 0, 2)[1] == t[12]


def test_repeated_times_are_dropped_and_falling_time_fails(tmp_path):
    data = record(np.zeros(10), np.zeros(10))
    doubled = np.insert(data, 40, data[39], axis=0)
    path = tmp_path / "codes.txt"
    np.savetxt(path, doubled)
    assert len(read_record(path, VDD)) == len(data)
    swapped = data.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    np.savetxt(path, swapped)
    with pytest.raises(RecordError):
        read_record(path, VDD)
