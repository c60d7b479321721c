import pytest

from model.fits import DelayFit
from model.transfer import Transfer

CURRENT = 2e-6
THRESHOLD = 0.3
REFERENCE = 2.3e-12
NODE = 0.4e-12
DELAY = DelayFit(50e-12, 1e-7)
STOP_PATH = -1e-9


def close(expected, rel=1e-9):
    """pytest.approx without its 1e-12 absolute floor, which would pass any value in seconds or farads."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture
def ideal():
    """No comparator or stop path delay, so every time is the crossing time."""
    return Transfer(CURRENT, THRESHOLD, 2.0e-12, NODE, DelayFit(0.0, 0.0), 0.0)


@pytest.fixture
def fitted():
    return Transfer(CURRENT, THRESHOLD, REFERENCE, NODE, DELAY, STOP_PATH)
