import math
from dataclasses import dataclass, fields

import numpy as np

from . import checks, decode
from .decode import PERIOD
from .quantize import check_edges, digital_time

BOLTZMANN = 1.380649e-23
JITTER_TERMS = ("comparator", "mirror", "reset")
TERMS = JITTER_TERMS + ("quantization",)
SERIES_LIMIT = 80.0
GAUSS_NODES = 12
ASYMPTOTIC_TERMS = 10
SWAP_CYCLES = 9
CORRELATION_POINTS = 40
CORRELATION_REACH = 400
BELOW_POINTS = 65
DECADE_POINTS = 200


def comparator_jitter(noise_v, slope):
    noise = checks.non_negative("comparator noise", noise_v)
    slopes = checks.positive("slope", slope)
    jitter = noise / slopes
    return float(jitter) if jitter.ndim == 0 else jitter


def check_spectrum(frequencies, psd):
    frequencies = checks.vector("frequencies", frequencies, minimum=2)
    psd = checks.vector("noise psd", psd, length=frequencies.size)
    if frequencies[0] <= 0:
        raise ValueError(f"frequencies must be positive, got {frequencies[0]:.4g} Hz")
    if not np.all(np.diff(frequencies) > 0):
        raise ValueError("frequencies must rise strictly")
    if np.any(psd < 0):
        raise ValueError(f"noise psd must not be negative, got {psd.min():.4g} A^2/Hz")
    return frequencies, psd


def sine_integral(value):
    """Si(x) = integral of sin(t)/t from 0 to x, for x >= 0."""
    if value <= SERIES_LIMIT:
        nodes, weights = np.polynomial.legendre.leggauss(GAUSS_NODES)
        panels = max(1, math.ceil(value))
        width = value / panels
        starts = width * np.arange(panels)
        points = (starts[:, None] + 0.5 * width * (nodes + 1)).ravel()
        return float(0.5 * width * np.sum(np.tile(weights, panels) * np.sinc(points / np.pi)))

    inverse = 1 / value**2
    auxiliary_f = sum((-1) ** n * math.factorial(2 * n) * inverse**n for n in range(ASYMPTOTIC_TERMS)) / value
    auxiliary_g = sum((-1) ** n * math.factorial(2 * n + 1) * inverse**n for n in range(ASYMPTOTIC_TERMS)) * inverse
    return math.pi / 2 - auxiliary_f * math.cos(value) - auxiliary_g * math.sin(value)


def mirror_jitter(frequencies, psd, window, current):
    """Time jitter of the charge that the output device's noise adds over a window."""
    frequencies, psd = check_spectrum(frequencies, psd)
    window = checks.number("window", window, checks.positive)
    current = checks.number("current", current, checks.positive)

    # the PSD is held flat below the first point, where the filter integrates to (w / pi) (Si(2x) - sin(x)^2 / x)
    # with x = pi f_1 w
    edge = math.pi * frequencies[0] * window
    below = psd[0] * window / math.pi * (sine_integral(2 * edge) - math.sin(edge) ** 2 / edge)

    shaped = psd * (np.sin(np.pi * frequencies * window) / (np.pi * frequencies)) ** 2
    charge = below + np.trapezoid(shaped, frequencies)
    return math.sqrt(charge) / current


def reset_jitter(capacitance_total, current, kelvin):
    total = checks.positive("ramp capacitance", capacitance_total)
    current = checks.number("current", current, checks.positive)
    kelvin = checks.number("temperature", kelvin, checks.positive)
    return checks.like(np.sqrt(BOLTZMANN * kelvin * total) / current, capacitance_total)


@dataclass(frozen=True)
class Jitter:
    """Noise results shared by every ramp (comparator input noise in V rms, mirror output PSD in A^2/Hz)."""

    comparator_v: float
    frequencies: tuple
    psd: tuple
    kelvin: float

    def __post_init__(self):
        frequencies, psd = check_spectrum(self.frequencies, self.psd)
        object.__setattr__(self, "comparator_v", checks.number("comparator noise", self.comparator_v,
                                                               checks.non_negative))
        object.__setattr__(self, "frequencies", tuple(frequencies.tolist()))
        object.__setattr__(self, "psd", tuple(psd.tolist()))
        object.__setattr__(self, "kelvin", checks.number("temperature", self.kelvin, checks.positive))


def ramp_jitter(transfer, capacitance_total, jitter):
    """Jitter terms of one ramp and their root-sum-square (s rms)."""
    total = checks.number("ramp capacitance", capacitance_total, checks.positive)
    terms = {
        "comparator": comparator_jitter(jitter.comparator_v, transfer.slope(total)),
        "mirror": mirror_jitter(jitter.frequencies, jitter.psd, transfer.crossing_time(total), transfer.current),
        "reset": reset_jitter(total, transfer.current, jitter.kelvin),
    }
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms


def decoded_times(times, offsets, edges, period):
    """Times quantized after a random phase offset, with the offset taken off again."""
    return digital_time(times + offsets, edges, period) - offsets


@dataclass(frozen=True, eq=False)
class ConversionNoise:
    """Sensor estimates of repeated conversions and their spread (F), in all and term by term."""

    sensor: float
    estimates: np.ndarray
    mean: float
    noise: float
    comparator: float
    mirror: float
    reset: float
    quantization: float
    correlation: float

    def __getitem__(self, name):
        if name not in {field.name for field in fields(self)}:
            raise KeyError(name)
        return getattr(self, name)


def spectrum_on(frequencies, psd, grid):
    """The PSD table on another grid, log-log interpolated, held flat below its first point and zero above its last."""
    frequencies, psd = check_spectrum(frequencies, psd)
    logs = np.log(np.maximum(psd, np.finfo(float).tiny))
    inside = np.exp(np.interp(np.log(np.clip(grid, frequencies[0], frequencies[-1])), np.log(frequencies), logs))
    return np.where(grid > frequencies[-1], 0.0, inside)


def correlation_grid(first, last, windows, separation):
    """Frequencies from 0 Hz to last: even below the table's first point, log-spaced above it for the 1/f part,
    with an even step fine enough for the ripple of the window responses and of their spacing."""
    step = 1 / (CORRELATION_POINTS * max(windows.max(), separation))
    below = np.linspace(0.0, first, max(BELOW_POINTS, math.ceil(first / step) + 1))
    decades = math.log10(last / first)
    above = np.union1d(np.geomspace(first, last, max(2, math.ceil(decades * DECADE_POINTS) + 1)),
                       np.arange(first, last, step))
    return np.concatenate([below[:-1], above])


def mirror_correlation(frequencies, psd, windows, separation):
    """Correlation of the mirror's charge errors over two ramps of the given lengths whose centres lie separation
    apart. Noise slower than the gap between the ramps moves both alike and cancels in the ratio."""
    windows = checks.vector("windows", windows, length=2)
    if np.any(windows <= 0):
        raise ValueError(f"windows must be positive, got {windows.tolist()}")
    separation = checks.number("separation", separation, checks.non_negative)
    frequencies, psd = check_spectrum(frequencies, psd)

    # the grid reaches where the window responses have fallen by 400 times
    last = min(frequencies[-1], CORRELATION_REACH / windows.min())
    if last > frequencies[0]:
        grid = correlation_grid(frequencies[0], last, windows, separation)
    else:
        grid = np.linspace(0.0, last, BELOW_POINTS)
    density = spectrum_on(frequencies, psd, grid)
    first, second = (window * np.sinc(grid * window) for window in windows)
    cross = np.trapezoid(density * first * second * np.cos(2 * np.pi * grid * separation), grid)
    own = np.trapezoid(density * first**2, grid) * np.trapezoid(density * second**2, grid)
    return float(cross / math.sqrt(own)) if own > 0 else 0.0


def conversion_noise(transfer, sensor, jitter, edges, count=20000, seed=1, period=PERIOD):
    """Sensor estimates of repeated conversions of one sensor, with the jitter terms, the mirror's correlation
    between the ramps and quantization at a random phase, in all and one term at a time."""
    sensor = checks.number("sensor capacitance", sensor, checks.non_negative)
    count = checks.integer("count", count, 2, 10**8)
    edges = check_edges(edges, period)

    totals = {"reference": transfer.reference, "sensor": sensor + transfer.node}
    budgets = {side: ramp_jitter(transfer, total, jitter) for side, total in totals.items()}

    # mirror noise of the two ramps, correlated over the sequence: the sensor ramp starts SWAP_CYCLES after the
    # reference crossing
    windows = [transfer.crossing_time(totals[side]) for side in ("reference", "sensor")]
    separation = windows[0] / 2 + SWAP_CYCLES * period + windows[1] / 2
    correlation = mirror_correlation(jitter.frequencies, jitter.psd, windows, separation)

    # every run reuses the same draws, so a term's share is not blurred by a fresh sample
    rng = np.random.default_rng(seed)
    draws = {side: {term: rng.standard_normal(count) for term in JITTER_TERMS} for side in totals}
    draws["sensor"]["mirror"] = (correlation * draws["reference"]["mirror"]
                                 + math.sqrt(max(0.0, 1 - correlation**2)) * draws["sensor"]["mirror"])
    offsets = {side: rng.uniform(0.0, period, count) for side in totals}

    def estimates(terms):
        times = {}
        for side, total in totals.items():
            times[side] = transfer.stop_time(total) + sum(
                budgets[side][term] * draws[side][term] for term in terms if term in JITTER_TERMS)
            if "quantization" in terms:
                times[side] = decoded_times(times[side], offsets[side], edges, period)
        return transfer.sensor_for_ratio(decode.times_to_ratio(times["sensor"], times["reference"]))

    values = estimates(TERMS)
    shares = {term: float(np.std(estimates((term,)), ddof=1)) for term in TERMS}
    return ConversionNoise(sensor=sensor, estimates=values, mean=float(values.mean()),
                           noise=float(np.std(values, ddof=1)), correlation=correlation, **shares)


def histogram(estimates, bins=41):
    """Counts and bin edges on a range centred on the mean."""
    values = checks.vector("estimates", estimates)
    bins = checks.integer("bins", bins, 1, 10**6)
    mean = values.mean()
    half = np.abs(values - mean).max()
    if half == 0:
        half = max(abs(mean) * 1e-9, 1e-21)
    return np.histogram(values, bins=bins, range=(mean - half, mean + half))
