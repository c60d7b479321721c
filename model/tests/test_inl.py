import numpy as np
import pytest

from model import inl
from model.fits import DelayFit
from model.transfer import Transfer

from .conftest import CURRENT, NODE, REFERENCE, THRESHOLD, close


def transfer_with(delay):
    return Transfer(CURRENT, THRESHOLD, REFERENCE, NODE, delay, -1e-9)


def test_constant_delay_is_straight():
    sensors, inl_pct = inl.inl_sweep(transfer_with(DelayFit(80e-12, 0.0)))
    assert sensors[0] == 2e-12 and sensors[-1] == 4e-12 and sensors.size == 101
    assert np.max(np.abs(inl_pct)) < 1e-9


@pytest.mark.parametrize("coefficient", [1e-7, -1e-7])
def test_slope_delay_bows(coefficient):
    # the delay grows as sqrt(C), which is concave, so a positive coefficient lifts the middle above the chord
    sensors, inl_pct = inl.inl_sweep(transfer_with(DelayFit(80e-12, coefficient)), steps=3)
    low, middle, high = np.sqrt((sensors + NODE) / CURRENT)
    span = (sensors[-1] - sensors[0]) * THRESHOLD / CURRENT + coefficient * (high - low)
    expected = 100 * coefficient * (middle - (low + high) / 2) / span
    assert np.sign(inl_pct[1]) == np.sign(coefficient)
    assert inl_pct[1] == close(expected, 1e-6)
    assert inl_pct[0] == pytest.approx(0, abs=1e-12) and inl_pct[2] == pytest.approx(0, abs=1e-12)


def test_worst_inl():
    transfer = transfer_with(DelayFit(80e-12, 1e-7))
    assert inl.worst_inl(transfer) == close(np.max(inl.inl_sweep(transfer)[1]), 1e-12)
    assert inl.worst_inl(transfer) > 1e-4


@pytest.mark.parametrize("low, high, steps, message", [
    (4e-12, 2e-12, 101, "must rise"), (2e-12, 4e-12, 2, "steps"), (2e-12, 4e-12, 10.0, "steps"),
    (-1e-12, 4e-12, 101, "must not be negative"),
])
def test_bad_sweep(low, high, steps, message):
    with pytest.raises(ValueError, match=message):
        inl.inl_sweep(transfer_with(DelayFit(80e-12, 0.0)), low, high, steps)
