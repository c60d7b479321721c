from dataclasses import dataclass
from typing import Callable

import numpy as np

from . import checks

SENSOR_LIMIT = 20e-12
BISECTION_STEPS = 60
CHECK_POINTS = 401


@dataclass(frozen=True)
class Transfer:
    """Stop time of a ramp against its capacitance, for the reference and the sensor side."""

    current: float
    threshold: float
    reference: float
    node: float
    delay: Callable
    stop_path: float

    def __post_init__(self):
        object.__setattr__(self, "current", checks.number("current", self.current, checks.positive))
        object.__setattr__(self, "threshold", checks.number("threshold", self.threshold, checks.positive))
        object.__setattr__(self, "reference", checks.number("reference capacitance", self.reference,
                                                            checks.positive))
        object.__setattr__(self, "node", checks.number("node capacitance", self.node, checks.positive))
        object.__setattr__(self, "stop_path", checks.number("stop path delay", self.stop_path))
        if not callable(self.delay):
            raise ValueError(f"delay must be callable as delay(slope), got {self.delay!r}")

        # the inverse bisects, so the stop time must be positive and rising over the whole bracket
        if not self.reference_time() > 0:
            raise ValueError(f"the reference stop time is {self.reference_time():.4g} s, not positive")
        times = self.sensor_time(np.linspace(0, SENSOR_LIMIT, CHECK_POINTS))
        if not times[0] > 0:
            raise ValueError(f"the sensor stop time at 0 F is {times[0]:.4g} s, not positive")
        if not np.all(np.diff(times) > 0):
            raise ValueError(f"the sensor stop time does not rise steadily from 0 to {SENSOR_LIMIT:g} F")

    def crossing_time(self, capacitance_total):
        total = checks.positive("ramp capacitance", capacitance_total)
        return checks.like(total * self.threshold / self.current, capacitance_total)

    def slope(self, capacitance_total):
        total = checks.positive("ramp capacitance", capacitance_total)
        return checks.like(self.current / total, capacitance_total)

    def stop_time(self, capacitance_total):
        total = checks.positive("ramp capacitance", capacitance_total)
        delay = checks.real("comparator delay", self.delay(self.current / total))
        times = total * self.threshold / self.current + delay + self.stop_path
        return checks.like(times, capacitance_total)

    def reference_crossing(self):
        return self.crossing_time(self.reference)

    def reference_time(self):
        return self.stop_time(self.reference)

    def sensor_crossing(self, sensor):
        return self.crossing_time(checks.non_negative("sensor capacitance", sensor) + self.node)

    def sensor_time(self, sensor):
        return checks.like(self.stop_time(checks.non_negative("sensor capacitance", sensor) + self.node), sensor)

    def ratio(self, sensor):
        return checks.like(np.asarray(self.sensor_time(sensor)) / self.reference_time(), sensor)

    def sensor_for_ratio(self, ratio):
        """Sensor capacitance whose ratio() is ratio, by bisection on 0 to 20 pF."""
        ratios = checks.positive("ratio", ratio)
        lowest, highest = self.ratio(0.0), self.ratio(SENSOR_LIMIT)
        outside = (ratios < lowest) | (ratios > highest)
        if np.any(outside):
            raise ValueError(f"ratio {ratios[outside].ravel()[0]:.6g} is outside {lowest:.6g} to {highest:.6g}, "
                             f"the ratios of a sensor from 0 to {SENSOR_LIMIT:g} F")

        low = np.zeros_like(ratios)
        high = np.full_like(ratios, SENSOR_LIMIT)
        for _ in range(BISECTION_STEPS):
            middle = 0.5 * (low + high)
            above = self.ratio(middle) > ratios
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return checks.like(0.5 * (low + high), ratio)

    def capacitance_difference(self, ratio_a, ratio_b):
        return self.sensor_for_ratio(ratio_a) - self.sensor_for_ratio(ratio_b)
