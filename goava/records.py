"""Reading the records that benches write: columns of numbers, checked for shape and content."""

import numpy as np


class RecordError(ValueError):
    pass


def read_columns(path, columns, minimum_rows=1):
    """An array of `columns` columns from a whitespace-separated text file; any other shape fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != columns:
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if data.shape[0] < minimum_rows:
        raise RecordError(f"{path}: {data.shape[0]} rows, expected at least {minimum_rows}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return data


def rising_time(data, path):
    """data with rows of a repeated time dropped (ngspice writes steps below its printed precision as
    equal times); a time that falls means a garbled record."""
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: time does not rise")
    return data[np.concatenate([[True], step > 0])]
