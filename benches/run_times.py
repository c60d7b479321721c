#!/usr/bin/env python3
"""CPU minutes of each bench's ngspice runs, from the CPU time that benches/cpu_seconds.sh prints into each run.log
and that a command bench prints for its own ngspice runs into its command.log."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^run cpu seconds: ([0-9.]+)\s*$", re.MULTILINE)


def run_minutes(log):
    """CPU minutes of one run, the last figure its run.log holds, since each is the total so far; None where the deck
    prints none."""
    times = [float(value) for value in CPU.findall(Path(log).read_text(errors="replace"))]
    return times[-1] / 60 if times else None


def table(folder):
    """{(configuration, bench): [CPU minutes of each run, None where unknown]} under a signoff output folder."""
    benches = {}
    logs = list(Path(folder).glob("*/spec/*/*/run.log")) + list(Path(folder).glob("*/spec/*/*/command.log"))
    for log in sorted(logs):
        key = (log.parents[3].name, log.parents[1].name)
        benches.setdefault(key, []).append(run_minutes(log))
    return benches


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    benches = table(argv[1])
    if not benches:
        print(f"run_times: no run.log under {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'configuration':<14} {'bench':<12} {'runs':>4} {'CPU min':>8} {'longest':>8}")
    total = 0.0
    for (configuration, bench), minutes in sorted(benches.items()):
        known = [value for value in minutes if value is not None]
        spent = sum(known)
        total += spent
        unknown = len(minutes) - len(known)
        note = f"  ({unknown} without a CPU time)" if unknown else ""
        longest = f"{max(known):8.1f}" if known else f"{'-':>8}"
        print(f"{configuration:<14} {bench:<12} {len(minutes):>4} {spent:8.1f} {longest}{note}")
    print(f"{'total':<14} {'':<12} {'':>4} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
