#!/usr/bin/env python3
"""Lock check of the delay-locked line in a bench that starts it near lock, from the waves the bench writes."""

import argparse
import os
import sys

import line_lock
import wrdata

PREFIX = "xdut.xtdc."
COLUMNS = ["time", "v(clk)", "v(cmp)", "v(line_en)"] + line_lock.columns(PREFIX)


def read_waves(path):
    return wrdata.read_waves(path, COLUMNS)


def check(waves, until):
    """Mean error of eight stages against one period and their peak-to-peak swing, in s, over the window from the
    first rise of line_en to the first rising edge of cmp after it (until='stop') or to the end of the waves
    (until='end')."""
    level, period = line_lock.clock(waves)
    # the benches begin the conversion 9 or more cycles after the start, once the bias nodes have followed the
    # started capacitor
    begins = wrdata.crossings(waves["time"], waves["v(line_en)"], level)
    if not len(begins):
        raise ValueError("line_en never rises, so the check never opens")
    start = begins[0]
    end = waves["time"][-1]
    if until == "stop":
        stops = wrdata.crossings(waves["time"], waves["v(cmp)"], level)
        stops = stops[stops > start]
        if not len(stops):
            raise ValueError("cmp never rises after the check opens")
        end = stops[0]
    inputs, delays = line_lock.line_delays(waves, PREFIX, level)
    window = (inputs >= start) & (inputs <= end)
    return line_lock.settled(delays[window], period)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--until", choices=["stop", "end"], default="stop")
    arguments = parser.parse_args(argv[1:])
    if not arguments.folder:
        raise ValueError("no run folder given and SIGNOFF_DIR is not set")
    waves = read_waves(os.path.join(arguments.folder, "lock_waves.txt"))
    error, swing = check(waves, arguments.until)
    print(f"lock_error_ps = {error * 1e12:.1f}")
    print(f"lock_swing_ps = {swing * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"lock_post: {error}", file=sys.stderr)
        sys.exit(1)
