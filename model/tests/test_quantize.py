import numpy as np
import pytest

from model import fits, quantize

from .conftest import close

T = 4e-9
EQUAL = fits.bin_edges([0.5e-9] * 8)
SHORT_FIRST = fits.bin_edges([400e-12, 600e-12] * 4)
LONG_FIRST = fits.bin_edges([600e-12, 400e-12] * 4)


@pytest.mark.parametrize("phase, fine", [(0.0, 0), (1.3e-9, 2), (1.499e-9, 2), (1.501e-9, 3), (3.999e-9, 7)])
def test_equal_bins(phase, fine):
    assert quantize.quantize(8 * T + phase, EQUAL) == 64 + fine


@pytest.mark.parametrize("phase, short_first, long_first", [
    (0.399e-9, 0, 0), (0.401e-9, 1, 0), (0.5e-9, 1, 0), (0.599e-9, 1, 0), (0.601e-9, 1, 1),
    (1.5e-9, 3, 2), (3.5e-9, 7, 6), (3.7e-9, 7, 7), (3.3e-9, 6, 6), (3.45e-9, 7, 6),
])
def test_unequal_bins_in_both_orders(phase, short_first, long_first):
    assert quantize.quantize(3 * T + phase, SHORT_FIRST) == 24 + short_first
    assert quantize.quantize(3 * T + phase, LONG_FIRST) == 24 + long_first


def test_arrays_and_scalars():
    codes = quantize.quantize(np.array([0.0, 4.25e-9, 20e-9]), EQUAL)
    assert codes.tolist() == [0, 8, 40]
    assert isinstance(quantize.quantize(4.25e-9, EQUAL), int)


def test_either_side_of_whole_periods():
    counts = np.arange(1, 1024)
    assert np.array_equal(quantize.quantize(T * counts + 1e-15, EQUAL), 8 * counts)
    assert np.array_equal(quantize.quantize(T * counts - 1e-15, EQUAL), 8 * counts - 1)


def test_digital_time():
    assert quantize.digital_time(8 * T + 1.3e-9, EQUAL) == close(33.25e-9, 1e-12)
    assert quantize.digital_time(np.array([0.1e-9, 4.1e-9]), EQUAL) == close([0.25e-9, 4.25e-9], 1e-12)


def test_last_code():
    assert quantize.quantize(1024 * T - 1e-12, EQUAL) == 8191
    with pytest.raises(ValueError, match="past the last code 8191"):
        quantize.quantize(1024 * T, EQUAL)


@pytest.mark.parametrize("times, message", [
    (-1e-12, "must not be negative"), (float("nan"), "finite"), ("1e-9", "string"), ([], "empty"),
])
def test_bad_times(times, message):
    with pytest.raises(ValueError, match=message):
        quantize.quantize(times, EQUAL)


def test_bad_edges():
    with pytest.raises(ValueError, match="exactly 9"):
        quantize.quantize(1e-9, EQUAL[:-1])
    with pytest.raises(ValueError, match="rise strictly"):
        quantize.quantize(1e-9, EQUAL[[0, 2, 1, 3, 4, 5, 6, 7, 8]])
    with pytest.raises(ValueError, match="must equal the period"):
        quantize.quantize(1e-9, EQUAL, period=5e-9)


@pytest.mark.parametrize("edges", [EQUAL, SHORT_FIRST, LONG_FIRST])
def test_edge_opens_its_bin(edges):
    assert [quantize.quantize(edge, edges) for edge in edges[:-1]] == list(range(8))
