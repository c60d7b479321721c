import numpy as np
import pytest

from model.fits import DelayFit
from model.transfer import SENSOR_LIMIT, Transfer

from .conftest import CURRENT, DELAY, NODE, REFERENCE, STOP_PATH, THRESHOLD, close


def test_ideal_times(ideal):
    assert ideal.reference_time() == close(2.0e-12 * 0.3 / 2e-6, 1e-12)
    assert ideal.sensor_crossing(1.8e-12) == close(330e-9, 1e-12)
    assert ideal.slope(2.2e-12) == close(2e-6 / 2.2e-12, 1e-12)


def test_ratio_in_both_orders(ideal):
    assert ideal.ratio(1.8e-12) == close(1.1, 1e-12)
    swapped = Transfer(CURRENT, THRESHOLD, 2.2e-12, NODE, DelayFit(0.0, 0.0), 0.0)
    assert swapped.ratio(1.6e-12) == close(1 / 1.1, 1e-12)


def test_stop_time_adds_delay_and_stop_path(fitted):
    total = 3e-12
    slope = CURRENT / total
    expected = total * THRESHOLD / CURRENT + 50e-12 + 1e-7 / np.sqrt(slope) - 1e-9
    assert fitted.stop_time(total) == close(expected, 1e-12)
    assert fitted.sensor_time(total - NODE) == close(expected, 1e-12)
    assert fitted.reference_crossing() == close(REFERENCE * THRESHOLD / CURRENT, 1e-12)


@pytest.mark.parametrize("sensor", [0.5e-12, 1.5e-12, 2.0e-12, 3.5e-12, 15e-12])
def test_inverse_below_and_above_reference(fitted, sensor):
    assert fitted.sensor_for_ratio(fitted.ratio(sensor)) == pytest.approx(sensor, abs=1e-20)


def test_inverse_of_arrays(fitted):
    sensors = np.array([[1.5e-12, 2.0e-12], [3.0e-12, 4.0e-12]])
    found = fitted.sensor_for_ratio(fitted.ratio(sensors))
    assert found.shape == sensors.shape
    assert np.max(np.abs(found - sensors)) < 1e-20
    assert isinstance(fitted.sensor_for_ratio(1.0), float)


def test_inverse_out_of_bracket(fitted):
    with pytest.raises(ValueError, match="outside"):
        fitted.sensor_for_ratio(0.05)
    with pytest.raises(ValueError, match="outside"):
        fitted.sensor_for_ratio(fitted.ratio(SENSOR_LIMIT) * 1.01)
    with pytest.raises(ValueError, match="ratio must be positive"):
        fitted.sensor_for_ratio(-1.0)


def test_capacitance_difference(fitted):
    difference = fitted.capacitance_difference(fitted.ratio(3.1e-12), fitted.ratio(3.0e-12))
    assert difference == close(0.1e-12, 1e-6)


@pytest.mark.parametrize("fields, message", [
    ((-2e-6, THRESHOLD, REFERENCE, NODE, DELAY, STOP_PATH), "current must be positive"),
    ((CURRENT, float("nan"), REFERENCE, NODE, DELAY, STOP_PATH), "threshold must be finite"),
    ((CURRENT, THRESHOLD, 0.0, NODE, DELAY, STOP_PATH), "reference capacitance must be positive"),
    ((CURRENT, THRESHOLD, REFERENCE, -NODE, DELAY, STOP_PATH), "node capacitance must be positive"),
    ((CURRENT, THRESHOLD, REFERENCE, NODE, 50e-12, STOP_PATH), "callable"),
    ((CURRENT, THRESHOLD, REFERENCE, NODE, DELAY, -1e-6), "not positive"),
    ((CURRENT, THRESHOLD, REFERENCE, NODE, DelayFit(2e-6, -2e-3), STOP_PATH), "rise steadily"),
])
def test_bad_transfer(fields, message):
    with pytest.raises(ValueError, match=message):
        Transfer(*fields)


def test_bad_capacitance(fitted):
    with pytest.raises(ValueError, match="must not be negative"):
        fitted.sensor_time(-1e-12)
    with pytest.raises(ValueError, match="ramp capacitance must be positive"):
        fitted.stop_time(0.0)
