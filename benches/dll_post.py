#!/usr/bin/env python3
"""Lock time, dither and phase error of the delay-locked line from the waves that benches/dll.sp writes."""

import os
import sys

import numpy as np

import wrdata

STARTS = ("fast", "slow")
TAPS = [f"s_{k}" for k in range(1, 9)]
COLUMNS = ["time", "v(clk)"] + [f"v(x{start}.{node})" for start in STARTS for node in ["line"] + TAPS + ["xbias_vctrl"]]
# locked once eight stages stay within 5 ps a stage of their settled mean, which must lie within 5% of the period
TOLERANCE = 40e-12
FALSE_LOCK = 0.05
SETTLED_CYCLES = 50


def read_waves(path):
    return wrdata.read_waves(path, COLUMNS)


def line_delays(waves, start):
    """Delay from each rising edge at the line input to the same edge at tap 8, in s, one value a clock cycle.

    Each edge is followed tap by tap: odd taps invert, and the edge at a tap is the first one of its direction after the
    edge at the tap before. A stage slower than half a period swallows the pulse, so a stage that passes it is faster
    than that and the edge found is its own. Counting edges at tap 8 alone went wrong when the slow end swallowed the
    first pulses.
    """
    time = waves["time"]
    level = waves["v(clk)"].max() / 2
    if level < 0.25:
        raise ValueError("the clock never swings")
    inputs = wrdata.crossings(time, waves[f"v(x{start}.line)"], level)
    if len(inputs) < SETTLED_CYCLES + 2:
        raise ValueError(f"{start}: only {len(inputs)} edges at the line input")
    taps = [wrdata.crossings(time, waves[f"v(x{start}.{tap})"], level, rising=index % 2 == 1)
            for index, tap in enumerate(TAPS)]
    delays = []
    for edge in inputs:
        at = edge
        for tap in taps:
            later = tap[tap > at]
            if not len(later):
                break
            at = later[0]
        else:
            delays.append(at - edge)
    if len(delays) < SETTLED_CYCLES + 2:
        raise ValueError(f"{start}: only {len(delays)} edges reach tap 8")
    clocks = wrdata.crossings(time, waves["v(clk)"], level)
    return np.array(delays), float(np.median(np.diff(clocks)))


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
    results = {}
    for start in STARTS:
        delays, period = line_delays(waves, start)
        results[start] = lock_figures(delays, period)
        cycles, dither, error = results[start]
        print(f"lock_cycles_{start} = {cycles}")
        print(f"dither_{start}_ps = {dither * 1e12:.2f}")
        print(f"phase_error_{start}_ps = {error * 1e12:.2f}")
        print(f"vctrl_{start} = {waves[f'v(x{start}.xbias_vctrl)'][-1]:.4f}")
    print(f"lock_cycles = {max(r[0] for r in results.values())}")
    print(f"dither_ps = {max(r[1] for r in results.values()) * 1e12:.2f}")
    print(f"phase_error_ps = {max(abs(r[2]) for r in results.values()) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"dll_post: {error}", file=sys.stderr)
        sys.exit(1)
