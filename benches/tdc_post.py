#!/usr/bin/env python3
"""Bin widths of the fine TDC from the tap samples that benches/tdc.sp writes."""

import os
import sys

import numpy as np

import line_lock
import wrdata

TAPS = 8
PREFIX = "xdut."
COLUMNS = ["time", "v(clk)", "v(stop)"] + [f"v(tap_q{k})" for k in range(TAPS)] + line_lock.columns(PREFIX)
# taps are read this long after each stop edge, while stop is still high
SAMPLE_DELAY = 1.5e-9
# the lock check opens this many clock cycles before the first stop, once the start has settled
CHECK_CYCLES = 5


def read_waves(path):
    return wrdata.read_waves(path, COLUMNS)


def stop_phases(waves):
    """Stop times after the first clock edge, their phase against the last rising clock edge, the clock period and
    the logic level.

    The stops form interleaved sweeps, one for each stop in a clock period, and each sweep's phase is unwrapped on its
    own, so that it grows by one phase step a stop.
    """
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
    if len(stops) < 4:
        raise ValueError("fewer than four stop edges after the first clock edge")
    spacing = float(np.median(np.diff(stops)))
    sweeps = next((count for count in range(1, 9) if abs(count * spacing / period - round(count * spacing / period)) < 0.05), 0)
    if not sweeps:
        raise ValueError(f"stops {spacing * 1e9:.3f} ns apart never return near the same clock phase")
    phase = stops - clocks[np.searchsorted(clocks, stops) - 1]
    for first in range(sweeps):
        own = phase[first::sweeps]
        own += period * np.cumsum(np.concatenate([[0], np.diff(own) < -period / 2]))
        phase[first::sweeps] = own
    return stops, phase, period, level, sweeps


def corrected_taps(waves, stops, level):
    """Tap k (1 to 8) as the clock delayed by k stages: the odd stages invert, so their samples are flipped."""
    taps = []
    for k in range(1, TAPS + 1):
        sampled = np.interp(stops + SAMPLE_DELAY, waves["time"], waves[f"v(tap_q{k - 1})"]) > level
        taps.append(sampled ^ (k % 2 == 1))
    return taps


def arrivals(waves):
    """Phases at which the clock edges reach each tap: lists for taps 1 to 8 of the rising edge and of the falling edge.

    An arrival lies halfway between two stops of one sweep whose samples of the corrected tap differ. Each arrival is
    listed again one period later, so that a bin that straddles the end of a sweep pairs across the wrap.
    """
    stops, phase, period, level, sweeps = stop_phases(waves)
    rising, falling = [], []
    for tap in corrected_taps(waves, stops, level):
        ups, downs = [], []
        for first in range(sweeps):
            samples, phases = tap[first::sweeps], phase[first::sweeps]
            up = np.nonzero(~samples[:-1] & samples[1:])[0]
            down = np.nonzero(samples[:-1] & ~samples[1:])[0]
            ups.append((phases[up] + phases[up + 1]) / 2)
            downs.append((phases[down] + phases[down + 1]) / 2)
        ups, downs = np.concatenate(ups) % period, np.concatenate(downs) % period
        rising.append(np.sort(np.concatenate([ups, ups + period])))
        falling.append(np.sort(np.concatenate([downs, downs + period])))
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


def lock_check(waves):
    """The loop's lock over a window from CHECK_CYCLES before the first stop to the last one, and its swing during the
    sweep: the mean error of eight stages against one period, their peak-to-peak swing over the window and during the
    sweep, in s. Raises ValueError where the loop has not settled."""
    stops, _, period, level, _ = stop_phases(waves)
    inputs, delays = line_lock.line_delays(waves, PREFIX, level)
    window = (inputs >= stops[0] - CHECK_CYCLES * period) & (inputs <= stops[-1])
    error, swing = line_lock.settled(delays[window], period)
    sweep = (inputs >= stops[0]) & (inputs <= stops[-1])
    return error, swing, float(np.ptp(delays[sweep])), (stops[0], stops[-1], level)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    waves = read_waves(os.path.join(folder, "tdc_taps.txt"))
    error, swing, sweep_swing, (first, last, level) = lock_check(waves)
    print(f"lock_error_ps = {error * 1e12:.1f}")
    print(f"lock_swing_ps = {swing * 1e12:.1f}")
    print(f"stage_swing_ps = {sweep_swing / line_lock.TAPS * 1e12:.2f}")
    rising, falling = line_lock.stage_delays(waves, PREFIX, level, first, last)
    for k in range(TAPS):
        print(f"stage{k + 1}_rise_ps = {rising[k] * 1e12:.1f}")
        print(f"stage{k + 1}_fall_ps = {falling[k] * 1e12:.1f}")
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
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        sys.exit(1)
