import numpy as np

from . import checks


def inl_sweep(transfer, low=2e-12, high=4e-12, steps=101):
    """Endpoint-corrected INL of the sensor stop time, in % of the end-to-end span."""
    low = checks.number("low sensor capacitance", low, checks.non_negative)
    high = checks.number("high sensor capacitance", high, checks.positive)
    steps = checks.integer("steps", steps, 3, 10**7)
    if not high > low:
        raise ValueError(f"the sweep must rise, got {low:.4g} F to {high:.4g} F")

    sensors = np.linspace(low, high, steps)
    times = transfer.sensor_time(sensors)
    span = times[-1] - times[0]
    line = times[0] + span * (sensors - low) / (high - low)
    return sensors, 100 * (times - line) / span


def worst_inl(transfer, low=2e-12, high=4e-12, steps=101):
    return float(np.abs(inl_sweep(transfer, low, high, steps)[1]).max())
