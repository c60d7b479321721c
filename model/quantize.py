import numpy as np

from . import checks, decode
from .decode import BINS, MAX_CODE, PERIOD


def check_edges(edges, period=PERIOD):
    """Bin edges as fits.bin_edges gives them, for this period."""
    edges = checks.vector("bin edges", edges, length=BINS + 1)
    period = checks.number("period", period, checks.positive)
    if edges[0] != 0:
        raise ValueError(f"the first bin edge must be 0, got {edges[0]:.4g} s")
    if not np.all(np.diff(edges) > 0):
        raise ValueError(f"bin edges must rise strictly, got {edges.tolist()}")
    if abs(edges[-1] - period) > 1e-9 * period:
        raise ValueError(f"the last bin edge {edges[-1]:.6g} s must equal the period {period:.6g} s")
    return edges


def quantize(times, edges, period=PERIOD):
    """13-bit codes, whole periods above the fine bin that holds the phase."""
    values = checks.non_negative("time", times)
    edges = check_edges(edges, period)
    period = float(period)

    count = np.floor(values / period)
    phase = values - count * period

    # the division can round across a period boundary, so move such phases into their own period
    low = phase < 0
    count = np.where(low, count - 1, count)
    phase = np.where(low, phase + period, phase)
    high = phase >= period
    count = np.where(high, count + 1, count)
    phase = np.where(high, phase - period, phase)

    fine = np.clip(np.searchsorted(edges, phase, side="right") - 1, 0, BINS - 1)
    codes = count.astype(np.int64) * BINS + fine
    if np.any(codes > MAX_CODE):
        raise ValueError(f"time {values.max():.6g} s is past the last code {MAX_CODE} "
                         f"({(MAX_CODE + 1) * period / BINS:.6g} s)")
    if np.ndim(times) == 0:
        return int(codes)
    return codes


def digital_time(times, edges, period=PERIOD):
    codes = quantize(times, edges, period)
    if np.ndim(times) == 0:
        return decode.code_to_time(codes, period)
    return decode.codes_to_times(codes, period)
