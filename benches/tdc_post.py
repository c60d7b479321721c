#!/usr/bin/env python3
"""Bin widths of the fine TDC from the tap samples that benches/tdc.sp writes."""

import os
import sys

import numpy as np

import wrdata

TAPS = 8
COLUMNS = ["time", "v(clk)", "v(stop)"] + [f"v(tap_q{k})" for k in range(TAPS)]
# taps are read this long after each stop edge, while stop is still high
SAMPLE_DELAY = 1.5e-9


def read_waves(path):
    return wrdata.read_waves(path, COLUMNS)


def stop_phases(waves):
    """Stop times after the first clock edge, and their phase against the last rising clock edge, unwrapped."""
    time, stop = waves["time"], waves["v(stop)"]
    low, high = stop.min(), stop.max()
    if high - low < 0.5:
        raise ValueError(f"stop swings only {high - low:.3f} V")
    level = (low + high) / 2
    clocks = wrdata.crossings(time, waves["v(clk)"], level)
    if len(clocks) < 3:
        raise ValueError("fewer than three clock edges")
    period = float(np.median(np.diff(clocks)))
    stops = wrdata.crossings(time, stop, level)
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


def arrivals(waves):
    """Phases at which the clock edges reach each tap: lists for taps 1 to 8 of the rising edge and of the falling edge.

    An arrival lies halfway between the two stops whose samples of the corrected tap differ.
    """
    stops, phase, period, level = stop_phases(waves)
    rising, falling = [], []
    for tap in corrected_taps(waves, stops, level):
        ups = np.nonzero(~tap[:-1] & tap[1:])[0]
        downs = np.nonzero(tap[:-1] & ~tap[1:])[0]
        rising.append((phase[ups] + phase[ups + 1]) / 2)
        falling.append((phase[downs] + phase[downs + 1]) / 2)
    return rising, falling, period


def gap(early, later, period, what):
    """Time from an arrival in early to the nearest later arrival in later, within half a period.

    Taking the nearest pair keeps both arrivals on the same clock edge; a lone sample that reads against its
    neighbours in the sweep then adds an arrival that no bin takes.
    """
    pairs = [b - a for a in early for b in later if 0 < b - a < period / 2]
    if not pairs:
        raise ValueError(f"the sweep holds no {what} within half a period")
    return min(pairs)


def bin_widths(waves):
    """Widths of the interior tap bins, in s: the rising clock edge's arrival at tap k to its arrival at tap k + 1.

    The seven bins between taps 1 and 8 are interior. The bin from tap 8 round to tap 1 of the next period holds the
    period edge and the line's residue against T, and is left out; the sweep sees it as a piece at each end.
    """
    rising, _, period = arrivals(waves)
    return np.array([gap(rising[k], rising[k + 1], period, f"arrival at tap {k + 2} after one at tap {k + 1}")
                     for k in range(TAPS - 1)])


def code_widths(waves):
    """Widths of the eight code bins, in s, as the encoder reads taps 1 to 4.

    Codes 1 to 3 lie between the rising edge's arrivals at taps 1 to 4, codes 5 to 7 between the falling edge's, and
    codes 4 and 0 span from tap 4 to the other edge's arrival at tap 1, which is T/2 - 3 tau wide.
    """
    rising, falling, period = arrivals(waves)
    chain = [("rising", rising[k], k + 1) for k in range(4)] + [("falling", falling[k], k + 1) for k in range(4)]
    widths = [gap(early, later, period, f"{edge} arrival at tap {tap} after the {first} one at tap {before}")
              for (first, early, before), (edge, later, tap) in zip(chain, chain[1:])]
    # codes 1 to 7, then code 0 closes the period
    return np.array([period - sum(widths)] + widths), period


def figures(widths):
    lsb = float(np.mean(widths))
    return lsb, float(np.max(np.abs(widths / lsb - 1)))


def code_dnl(widths, period):
    return float(np.max(np.abs(widths / (period / 8) - 1)))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    waves = read_waves(os.path.join(folder, "tdc_taps.txt"))
    widths = bin_widths(waves)
    codes, period = code_widths(waves)
    lsb, tap_dnl = figures(widths)
    for k, width in enumerate(widths, 1):
        print(f"bin{k}_ps = {width * 1e12:.1f}")
    for code, width in enumerate(codes):
        print(f"code{code}_ps = {width * 1e12:.1f}")
    print(f"lsb_ps = {lsb * 1e12:.2f}")
    print(f"tap_dnl_lsb = {tap_dnl:.4f}")
    print(f"code_dnl_lsb = {code_dnl(codes, period):.4f}")
    print(f"dnl_lsb = {max(tap_dnl, code_dnl(codes, period)):.4f}")


if __name__ == "__main__":
    main(sys.argv)
