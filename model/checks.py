import numbers

import numpy as np


def real(name, value):
    """Float array of value; raises on text, bools, other non-numbers and non-finite entries."""
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{name} must be a number, got the string {value!r}")
    try:
        raw = np.asarray(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number or an array of numbers, got {value!r}") from None
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a number or an array of numbers, got {value!r}")
    array = raw.astype(float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return array


def positive(name, value):
    array = real(name, value)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return array


def non_negative(name, value):
    array = real(name, value)
    if np.any(array < 0):
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return array


def number(name, value, check=real):
    """One finite float, checked by check."""
    array = check(name, value)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number, got an array of shape {array.shape}")
    return float(array)


def integer(name, value, low, high):
    """One int in low..high; numpy ints pass, bools and floats do not."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer in {low}..{high}, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must be an integer in {low}..{high}, got {value}")
    return int(value)


def integers(name, value, low, high):
    """Int array with every entry in low..high."""
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{name} must be integers in {low}..{high}, got the string {value!r}")
    raw = np.asarray(value)
    if raw.dtype.kind not in "iu" or raw.size == 0:
        raise ValueError(f"{name} must be integers in {low}..{high}, got {value!r}")
    if np.any(raw < low) or np.any(raw > high):
        bad = raw[(raw < low) | (raw > high)].ravel()[0]
        raise ValueError(f"{name} must be integers in {low}..{high}, got {bad}")
    return raw.astype(np.int64)


def vector(name, value, length=None, minimum=1):
    """1-D float array of a given or least length."""
    array = real(name, value)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a list of numbers, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} must hold exactly {length} values, got {array.size}")
    if array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} values, got {array.size}")
    return array


def like(result, template):
    """Float for a scalar template, the array otherwise."""
    if np.ndim(template) == 0:
        return float(result)
    return result
