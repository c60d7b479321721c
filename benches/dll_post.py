#!/usr/bin/env python3
"""Lock time, dither and phase error of the delay-locked line from the waves that the start-up decks write."""

import os
import sys

import numpy as np

import line_lock
import wrdata

PREFIX = "xdut."
COLUMNS = ["time", "v(clk)"] + line_lock.columns(PREFIX) + [f"v({PREFIX}xbias_vctrl)"]
# locked once eight stages stay within 5 ps a stage of their settled mean, which must lie within 5% of the period
TOLERANCE = 40e-12
FALSE_LOCK = line_lock.FALSE_LOCK
SETTLED_CYCLES = 50


def read_waves(path):
    return wrdata.read_waves(path, COLUMNS)


def line_delays(waves):
    """Delay from each rising edge at the line input to the same edge at tap 8, in s, and the clock period.

    Counting edges at tap 8 alone went wrong when the slow end swallowed the first pulses, so edges are followed tap by
    tap.
    """
    level, period = line_lock.clock(waves)
    _, delays = line_lock.line_delays(waves, PREFIX, level)
    if len(delays) < SETTLED_CYCLES + 2:
        raise ValueError(f"only {len(delays)} edges reach tap 8")
    return delays, period


def lock_figures(delays, period):
    """Cycles until the line stays within TOLERANCE of its settled mean, the dither a stage over the last cycles
    (peak to peak over eight) and the settled mean's error against one period."""
    settled = delays[-SETTLED_CYCLES:]
    mean = float(np.mean(settled))
    if abs(mean - period) > FALSE_LOCK * period:
        raise ValueError(f"not locked: eight stages take {mean * 1e9:.3f} ns at the end against a {period * 1e9:.3f} ns period")
    outside = np.nonzero(np.abs(delays - mean) > TOLERANCE)[0]
    if len(outside) and outside[-1] >= len(delays) - SETTLED_CYCLES:
        raise ValueError(f"not settled: eight stages still move by {np.ptp(settled) * 1e12:.0f} ps over the last {SETTLED_CYCLES} cycles")
    cycles = int(outside[-1]) + 1 if len(outside) else 0
    return cycles, float(np.ptp(settled)) / 8, mean - period


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    waves = read_waves(os.path.join(folder, "dll_waves.txt"))
    delays, period = line_delays(waves)
    # where the loop has settled the capacitor; printed before the check, which a swinging loop fails
    vctrl = waves[f"v({PREFIX}xbias_vctrl)"]
    time = waves["time"]
    late = time >= time[-1] - SETTLED_CYCLES * period
    print(f"vctrl_settled = {np.trapezoid(vctrl[late], time[late]) / np.ptp(time[late]):.4f}")
    print(f"swing_ps = {np.ptp(delays[-SETTLED_CYCLES:]) * 1e12:.1f}")
    cycles, dither, error = lock_figures(delays, period)
    print(f"lock_cycles = {cycles}")
    print(f"dither_ps = {dither * 1e12:.2f}")
    print(f"phase_offset_ps = {error * 1e12:.2f}")
    print(f"phase_error_ps = {abs(error) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"dll_post: {error}", file=sys.stderr)
        sys.exit(1)
