"""Columns that an ngspice deck writes with wrdata, and the crossings the bench scripts read from them."""

import numpy as np


def read_waves(path, columns):
    """{column name: values} from a wrdata file with vector names, checked for its columns, length and time order."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != columns:
            raise ValueError(f"{path}: columns {header} are not {columns}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing or a value is not a number")
    return {name: data[:, i] for i, name in enumerate(columns)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated between samples."""
    above = wave >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])
