from dataclasses import dataclass

import numpy as np

from . import checks
from .decode import BINS, PERIOD

DELAY_RESIDUAL = 0.05
DELAY_POINTS = 4
WIDTH_TOLERANCE = 0.02


@dataclass(frozen=True)
class DelayFit:
    """Comparator delay against ramp slope: offset + coefficient / sqrt(slope) + input_offset / slope.

    The square-root term is the first stage integrating the ramp, and input_offset (V) is the comparator's own
    offset, which the ramp crosses in input_offset / slope.
    """

    offset: float
    coefficient: float
    input_offset: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "offset", checks.number("delay offset", self.offset))
        object.__setattr__(self, "coefficient", checks.number("delay coefficient", self.coefficient))
        object.__setattr__(self, "input_offset", checks.number("input offset", self.input_offset))

    def __call__(self, slope):
        slopes = checks.positive("slope", slope)
        return checks.like(self.offset + self.coefficient / np.sqrt(slopes) + self.input_offset / slopes, slope)


def fit_delay(slopes, delays):
    slopes = checks.vector("slopes", slopes, minimum=DELAY_POINTS)
    delays = checks.vector("delays", delays, length=slopes.size)
    if np.any(slopes <= 0):
        raise ValueError(f"slopes must be positive, got {slopes.tolist()}")
    if np.any(delays <= 0):
        raise ValueError(f"delays must be positive, got {delays.tolist()}")
    if np.unique(slopes).size < DELAY_POINTS:
        raise ValueError(f"the delay fit needs at least {DELAY_POINTS} distinct slopes, got {np.unique(slopes).size}")

    # columns scaled to order one to keep the solve well conditioned
    root, inverse = 1 / np.sqrt(slopes), 1 / slopes
    matrix = np.column_stack([np.ones_like(root), root / root.max(), inverse / inverse.max()])
    solution = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    fit = DelayFit(solution[0], solution[1] / root.max(), solution[2] / inverse.max())

    residual = np.sqrt(np.mean((fit(slopes) - delays) ** 2))
    if residual > DELAY_RESIDUAL * delays.mean():
        raise ValueError(f"the delays do not follow offset + coefficient / sqrt(slope) + input_offset / slope: rms "
                         f"residual {residual:.3g} s is over {DELAY_RESIDUAL:.0%} of the mean delay {delays.mean():.3g} s")
    return fit


def fit_line(capacitances, times, threshold):
    """(current, node) of t = (C + node) * threshold / current by least squares."""
    capacitances = checks.vector("capacitances", capacitances, minimum=2)
    times = checks.vector("times", times, length=capacitances.size)
    threshold = checks.number("threshold", threshold, checks.positive)
    if np.unique(capacitances).size < 2:
        raise ValueError("the line fit needs at least 2 distinct capacitances")

    scale = np.abs(capacitances).max()
    matrix = np.column_stack([capacitances / scale, np.ones_like(capacitances)])
    solution = np.linalg.lstsq(matrix, times, rcond=None)[0]
    slope = solution[0] / scale
    if not slope > 0:
        raise ValueError(f"the crossing time must rise with capacitance, the fitted slope is {slope:.4g} s/F")
    return threshold / slope, solution[1] / slope


def bin_edges(code_widths, period=PERIOD):
    """Fine-converter bin edges from the measured code widths, scaled to end at period."""
    widths = checks.vector("code widths", code_widths, length=BINS)
    period = checks.number("period", period, checks.positive)
    if np.any(widths <= 0):
        raise ValueError(f"code widths must be positive, got {widths.tolist()}")
    total = widths.sum()
    if abs(total - period) > WIDTH_TOLERANCE * period:
        raise ValueError(f"code widths sum to {total:.4g} s, more than {WIDTH_TOLERANCE:.0%} "
                         f"away from the period {period:.4g} s")

    edges = np.concatenate([[0.0], np.cumsum(widths * (period / total))])
    edges[-1] = period
    return edges
