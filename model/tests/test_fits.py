import numpy as np
import pytest

from model import fits

from .conftest import close

SLOPES = np.linspace(0.3e6, 3e6, 7)


def test_delay_fit_call():
    fit = fits.DelayFit(50e-12, 1e-7)
    assert fit(1e6) == close(150e-12, 1e-12)
    assert fit(np.array([1e6, 4e6])) == close([150e-12, 100e-12], 1e-12)
    with pytest.raises(ValueError, match="slope must be positive"):
        fit(0.0)


@pytest.mark.parametrize("offset, coefficient, input_offset", [
    (50e-12, 1e-7, 0.0), (300e-12, -1e-7, 0.0), (5e-9, 1e-6, -1e-3), (5e-9, 1e-6, 1e-3)])
def test_fit_delay_recovers(offset, coefficient, input_offset):
    delays = offset + coefficient / np.sqrt(SLOPES) + input_offset / SLOPES
    fit = fits.fit_delay(SLOPES, delays)
    assert fit.offset == close(offset, 1e-9)
    assert fit.coefficient == close(coefficient, 1e-9)
    assert fit.input_offset == pytest.approx(input_offset, rel=1e-9, abs=1e-15)


def test_delay_fit_offset_sign():
    # an offset above the threshold is crossed later on a slower ramp
    late = fits.DelayFit(5e-9, 0.0, 1e-3)
    assert late(0.5e6) == close(7e-9, 1e-12)
    assert late(1e6) == close(6e-9, 1e-12)
    early = fits.DelayFit(5e-9, 0.0, -1e-3)
    assert early(0.5e6) == close(3e-9, 1e-12)


def test_fit_delay_wrong_form():
    with pytest.raises(ValueError, match="do not follow"):
        fits.fit_delay(SLOPES, 1e-10 * SLOPES / 1e6)


@pytest.mark.parametrize("slopes, delays, message", [
    ([1e6, 2e6, 3e6], [1e-10, 1e-10, 1e-10], "at least 4"),
    ([1e6, 1e6, 2e6, 3e6], [1e-10, 1e-10, 1e-10, 1e-10], "4 distinct slopes"),
    ([1e6, -2e6, 3e6, 4e6], [1e-10, 1e-10, 1e-10, 1e-10], "slopes must be positive"),
    ([1e6, 2e6, 3e6, 4e6], [1e-10, -1e-10, 1e-10, 1e-10], "delays must be positive"),
    ([1e6, 2e6, 3e6, 4e6], [1e-10, float("nan"), 1e-10, 1e-10], "finite"),
    ([1e6, 2e6, 3e6, 4e6], [1e-10, 1e-10, 1e-10], "exactly 4"),
])
def test_fit_delay_bad_input(slopes, delays, message):
    with pytest.raises(ValueError, match=message):
        fits.fit_delay(slopes, delays)


def test_fit_line_recovers():
    capacitances = np.array([2e-12, 3e-12, 4e-12])
    times = (capacitances + 0.4e-12) * 0.3 / 2e-6
    current, node = fits.fit_line(capacitances, times, 0.3)
    assert current == close(2e-6, 1e-9)
    assert node == close(0.4e-12, 1e-9)


@pytest.mark.parametrize("capacitances, times, message", [
    ([2e-12, 4e-12], [3e-7, 2e-7], "must rise"),
    ([2e-12, 2e-12], [3e-7, 3e-7], "2 distinct"),
    ([2e-12], [3e-7], "at least 2"),
    ([2e-12, float("inf")], [3e-7, 4e-7], "finite"),
])
def test_fit_line_bad_input(capacitances, times, message):
    with pytest.raises(ValueError, match=message):
        fits.fit_line(capacitances, times, 0.3)


def test_bin_edges_unequal():
    edges = fits.bin_edges([400e-12, 600e-12] * 4)
    assert edges * 1e12 == pytest.approx([0, 400, 1000, 1400, 2000, 2400, 3000, 3400, 4000], abs=1e-6)
    edges = fits.bin_edges([600e-12, 400e-12] * 4)
    assert edges * 1e12 == pytest.approx([0, 600, 1000, 1600, 2000, 2600, 3000, 3600, 4000], abs=1e-6)


def test_bin_edges_scaled_to_period():
    edges = fits.bin_edges([507.5e-12] * 8)
    assert edges[-1] == 4e-9
    assert edges[1] == close(0.5e-9, 1e-12)


@pytest.mark.parametrize("widths, message", [
    ([0.5e-9] * 7, "exactly 8"),
    ([0.5e-9] * 9, "exactly 8"),
    ([0.5e-9] * 7 + [float("nan")], "finite"),
    ([0.0] + [4e-9 / 7] * 7, "positive"),
    ([0.52e-9] * 8, "2%"),
    ("0.5e-9", "string"),
])
def test_bin_edges_bad_input(widths, message):
    with pytest.raises(ValueError, match=message):
        fits.bin_edges(widths)
