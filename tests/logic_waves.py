import numpy as np

VDD = 1.2
RAMP = 100e-12


def logic_wave(time, rises, falls, high=False):
    """Logic wave with straight 100 ps edges, so that crossings interpolate exactly."""
    level = np.full_like(time, float(high))
    for edge in rises:
        level += np.clip((time - edge) / RAMP, 0, 1)
    for edge in falls:
        level -= np.clip((time - edge) / RAMP, 0, 1)
    return VDD * level
