#!/usr/bin/env python3
"""Bin widths of the fine TDC from the tap samples that benches/tdc.sp writes."""

import os
import sys

import numpy as np

TAPS = 8
COLUMNS = ["time", "v(clk)", "v(stop)"] + [f"v(tap_q{k})" for k in range(TAPS)]
# taps are read this long after each stop edge, while stop is still high
SAMPLE_DELAY = 1.5e-9


def read_waves(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise ValueError(f"{path}: columns {header} are not {COLUMNS}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing or a value is not a number")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def rising_crossings(time, wave, level):
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def stop_phases(waves):
    """Stop times after the first clock edge, and their phase against the last rising clock edge, unwrapped."""
    time, stop = waves["time"], waves["v(stop)"]
    low, high = stop.min(), stop.max()
    if high - low < 0.5:
        raise ValueError(f"stop swings only {high - low:.3f} V")
    level = (low + high) / 2
    clocks = rising_crossings(time, waves["v(clk)"], level)
    if len(clocks) < 3:
        raise ValueError("fewer than three clock edges")
    period = float(np.median(np.diff(clocks)))
    stops = rising_crossings(time, stop, level)
    stops = stops[(stops > clocks[0]) & (stops + SAMPLE_DELAY < time[-1])]
    if len(stops) < 2:
        raise ValueError("fewer than two stop edges after the first clock edge")
    phase = stops - clocks[np.searchsorted(clocks, stops) - 1]
    phase += period * np.cumsum(np.concatenate([[0], np.diff(phase) < -period / 2]))
    return stops, phase, period, level


def corrected_taps(waves, stops, level):
    """Tap k (1 to 8) as the clock delayed by k stages: the odd stages invert, so their samples are flipped."""
    taps = []
    for k in range(1, TAPS + 1):
        sampled = np.interp(stops + SAMPLE_DELAY, waves["time"], waves[f"v(tap_q{k - 1})"]) > level
        taps.append(sampled ^ (k % 2 == 1))
    return taps


def bin_widths(waves):
    """Widths of the interior bins, in s: the time from the rising clock edge's arrival at tap k to its arrival at tap k + 1.

    The seven bins between taps 1 and 8 are interior. The bin from tap 8 round to tap 1 of the next period holds the
    period edge and the line's residue against T, and is left out; the sweep sees it as a piece at each end.

    Each bin pairs an arrival at tap k + 1 with the nearest earlier arrival at tap k, which belongs to the same clock
    edge; a lone sample that reads against its neighbours in the sweep then adds an arrival that no bin takes.
    """
    stops, phase, period, level = stop_phases(waves)
    arrivals = []
    for tap in corrected_taps(waves, stops, level):
        rises = np.nonzero(~tap[:-1] & tap[1:])[0]
        arrivals.append((phase[rises] + phase[rises + 1]) / 2)
    widths = []
    for k in range(TAPS - 1):
        pairs = [later - early for early in arrivals[k] for later in arrivals[k + 1] if 0 < later - early < period / 2]
        if not pairs:
            raise ValueError(f"the sweep holds no arrival at tap {k + 2} within half a period after one at tap {k + 1}")
        widths.append(min(pairs))
    return np.array(widths)


def figures(widths):
    lsb = float(np.mean(widths))
    return lsb, float(np.max(np.abs(widths / lsb - 1)))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    widths = bin_widths(read_waves(os.path.join(folder, "tdc_taps.txt")))
    lsb, dnl = figures(widths)
    for k, width in enumerate(widths, 1):
        print(f"bin{k}_ps = {width * 1e12:.1f}")
    print(f"lsb_ps = {lsb * 1e12:.2f}")
    print(f"dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    main(sys.argv)
