import math

import numpy as np
import pytest

from model import fits, noise

from .conftest import CURRENT, NODE, REFERENCE, THRESHOLD, close

EQUAL = fits.bin_edges([0.5e-9] * 8)
LSB = 0.5e-9
WHITE = 1e-24
FREQUENCIES = np.logspace(0, 10, 2001)
SENSOR = 3e-12


def quiet(comparator_v=0.0):
    """Jitter with the mirror PSD at zero."""
    return noise.Jitter(comparator_v, FREQUENCIES, np.zeros(FREQUENCIES.size), 300.0)


def test_comparator_jitter():
    assert noise.comparator_jitter(200e-6, 1e6) == close(200e-12, 1e-12)


def test_reset_jitter():
    # sqrt(1.380649e-23 * 300 * 2.3e-12) / 2e-6
    assert noise.reset_jitter(2.3e-12, 2e-6, 300.0) == close(48.802e-12, 1e-4)


@pytest.mark.parametrize("first", [1.0, 1e6, 1e9])
def test_white_mirror(first):
    window = 345e-9
    frequencies = np.logspace(math.log10(first), 10, 2001)
    sigma = noise.mirror_jitter(frequencies, np.full(frequencies.size, WHITE), window, CURRENT)
    assert (sigma * CURRENT) ** 2 == close(WHITE * window / 2, 1e-3)


def test_mirror_stops_at_last_point():
    # far below 1 / window the filter is window^2, so the charge variance is S * window^2 * f_last
    window = 345e-9
    frequencies = np.logspace(0, 3, 301)
    sigma = noise.mirror_jitter(frequencies, np.full(frequencies.size, WHITE), window, CURRENT)
    assert (sigma * CURRENT) ** 2 == close(WHITE * window**2 * 1e3, 1e-4)


def test_sine_integral():
    assert noise.sine_integral(1.0) == close(0.946083070367183, 1e-12)
    assert noise.sine_integral(100.0) == close(1.562225466889056, 1e-12)


@pytest.mark.parametrize("frequencies, psd, message", [
    ([1.0], [1e-24], "at least 2"),
    ([1.0, 10.0], [1e-24], "exactly 2"),
    ([10.0, 1.0], [1e-24, 1e-24], "rise strictly"),
    ([0.0, 1.0], [1e-24, 1e-24], "positive"),
    ([1.0, 10.0], [1e-24, -1e-24], "must not be negative"),
    ([1.0, 10.0], [1e-24, float("nan")], "finite"),
])
def test_bad_spectrum(frequencies, psd, message):
    with pytest.raises(ValueError, match=message):
        noise.mirror_jitter(frequencies, psd, 345e-9, CURRENT)


def test_ramp_jitter(fitted):
    jitter = noise.Jitter(200e-6, FREQUENCIES, np.full(FREQUENCIES.size, WHITE), 300.0)
    terms = noise.ramp_jitter(fitted, REFERENCE, jitter)
    assert terms["comparator"] == close(200e-6 * REFERENCE / CURRENT, 1e-12)
    assert terms["mirror"] == close(math.sqrt(WHITE * REFERENCE * THRESHOLD / CURRENT / 2) / CURRENT, 1e-3)
    assert terms["reset"] == close(48.802e-12, 1e-4)
    assert terms["total"] == close(math.hypot(terms["comparator"], terms["mirror"], terms["reset"]))


def test_quantization_of_one_ramp(fitted):
    offsets = np.random.default_rng(1).uniform(0.0, 4e-9, 50000)
    times = noise.decoded_times(np.full(offsets.size, fitted.reference_time()), offsets, EQUAL, 4e-9)
    error = times - fitted.reference_time()
    assert np.std(error) == close(LSB / math.sqrt(12), 0.03)
    assert abs(np.mean(error)) < 0.02 * LSB
    assert np.max(np.abs(error)) <= LSB / 2 * (1 + 1e-9)


def test_comparator_against_sensitivity(fitted):
    noise_v = 200e-6
    result = noise.conversion_noise(fitted, SENSOR, quiet(noise_v), EQUAL)
    reference, sensor = fitted.reference_time(), fitted.sensor_time(SENSOR)
    sigma_reference = noise_v * REFERENCE / CURRENT
    sigma_sensor = noise_v * (SENSOR + NODE) / CURRENT
    sigma_ratio = math.hypot(sigma_sensor / reference, sensor * sigma_reference / reference**2)
    gain = (THRESHOLD / CURRENT + fitted.delay.coefficient / (2 * math.sqrt((SENSOR + NODE) * CURRENT))) / reference
    assert result.comparator == close(sigma_ratio / gain, 0.03)
    assert result.mirror < 1e-24


def test_conversion_total_and_repeatability(fitted):
    jitter = noise.Jitter(200e-6, FREQUENCIES, np.full(FREQUENCIES.size, WHITE), 300.0)
    first = noise.conversion_noise(fitted, SENSOR, jitter, EQUAL, count=5000, seed=7)
    again = noise.conversion_noise(fitted, SENSOR, jitter, EQUAL, count=5000, seed=7)
    other = noise.conversion_noise(fitted, SENSOR, jitter, EQUAL, count=5000, seed=8)
    assert np.array_equal(first.estimates, again.estimates)
    assert not np.array_equal(first.estimates, other.estimates)
    terms = math.sqrt(first.comparator**2 + first.mirror**2 + first.reset**2 + first.quantization**2)
    assert first.noise == close(terms, 0.05)
    assert first.mean == pytest.approx(SENSOR, abs=3 * first.noise / math.sqrt(5000))
    assert first.estimates.shape == (5000,)
    assert first["noise"] == first.noise and first["quantization"] == first.quantization
    with pytest.raises(KeyError):
        first["thermal"]


def test_histogram():
    values = np.random.default_rng(3).normal(3e-12, 1e-15, 1000)
    counts, edges = noise.histogram(values)
    assert counts.sum() == 1000 and edges.size == 42
    assert (edges[0] + edges[-1]) / 2 == close(values.mean(), 1e-12)


def test_bad_conversion(fitted):
    with pytest.raises(ValueError, match="sensor capacitance must not be negative"):
        noise.conversion_noise(fitted, -1e-12, quiet(), EQUAL)
    with pytest.raises(ValueError, match="exactly 9"):
        noise.conversion_noise(fitted, SENSOR, quiet(), EQUAL[:8])


def test_white_mirror_noise_is_uncorrelated_between_ramps():
    psd = np.full(FREQUENCIES.size, WHITE)
    correlation = noise.mirror_correlation(FREQUENCIES, psd, [350e-9, 700e-9], 561e-9)
    assert abs(correlation) < 0.02


@pytest.mark.parametrize("separation", [561e-9, 20e-6])
def test_white_mirror_noise_far_apart_is_uncorrelated(separation):
    frequencies = np.logspace(3, 9, 121)
    psd = np.full(frequencies.size, WHITE)
    assert abs(noise.mirror_correlation(frequencies, psd, [290e-9, 659e-9], separation)) < 0.02


def fine_grid(first, last):
    return np.concatenate([np.linspace(0.0, first, 4001)[:-1], np.geomspace(first, last, 1000001)])


def flicker(frequency):
    """White plus 1/f with a 1 MHz corner."""
    return WHITE * (1 + 1e6 / frequency)


def fine_correlation(spectrum, first, last, windows, separation):
    """The correlation's definition on a fine grid: flat below the first point, log-spaced above it."""
    grid = fine_grid(first, last)
    density = spectrum(np.maximum(grid, first))
    first_window, second_window = (window * np.sinc(grid * window) for window in windows)
    cross = np.trapezoid(density * first_window * second_window * np.cos(2 * np.pi * grid * separation), grid)
    own = np.trapezoid(density * first_window**2, grid) * np.trapezoid(density * second_window**2, grid)
    return cross / math.sqrt(own)


def test_flicker_mirror_correlation_against_fine_grid():
    # tabled from 1 kHz at 20 points a decade, as the mirror deck writes it
    windows, separation = [290e-9, 659e-9], 290e-9 / 2 + 36e-9 + 659e-9 / 2
    frequencies = np.logspace(3, 9, 121)
    expected = fine_correlation(flicker, 1e3, 1e9, windows, separation)
    correlation = noise.mirror_correlation(frequencies, flicker(frequencies), windows, separation)
    assert 0.3 < expected < 0.9
    assert correlation == close(expected, 0.02)


def test_flicker_mirror_jitter_against_fine_grid():
    window = 659e-9
    frequencies = np.logspace(3, 9, 121)
    grid = fine_grid(1e3, 1e9)
    charge = np.trapezoid(flicker(np.maximum(grid, 1e3)) * (window * np.sinc(grid * window)) ** 2, grid)
    expected = math.sqrt(charge) / CURRENT
    assert noise.mirror_jitter(frequencies, flicker(frequencies), window, CURRENT) == close(expected, 0.02)


def test_slow_mirror_noise_moves_both_ramps_alike():
    # flicker that ends at 1 kHz, far below the ramps' rate
    frequencies = np.logspace(0, 3, 301)
    correlation = noise.mirror_correlation(frequencies, 1e-22 / frequencies, [350e-9, 700e-9], 561e-9)
    assert correlation > 0.999


def test_slow_mirror_noise_cancels_in_the_ratio(fitted):
    # the same slow current error on both ramps leaves the ratio alone, while a ramp's own time moves
    frequencies = np.logspace(0, 3, 301)
    jitter = noise.Jitter(0.0, frequencies, 1e-22 / frequencies, 300.0)
    own = noise.ramp_jitter(fitted, 3e-12 + NODE, jitter)["mirror"]
    result = noise.conversion_noise(fitted, 3e-12, jitter, EQUAL, count=4000)
    alone = own * CURRENT / THRESHOLD
    assert result.correlation > 0.999
    assert result.mirror < 0.05 * alone


@pytest.mark.parametrize("windows, separation, message", [
    ([350e-9], 1e-6, "exactly 2"),
    ([350e-9, -700e-9], 1e-6, "positive"),
    ([350e-9, 700e-9], -1e-6, "negative"),
])
def test_bad_correlation_input(windows, separation, message):
    with pytest.raises(ValueError, match=message):
        noise.mirror_correlation(FREQUENCIES, np.full(FREQUENCIES.size, WHITE), windows, separation)
