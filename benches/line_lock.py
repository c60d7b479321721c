"""Delays of the delay-locked line from the waves of its input and its eight taps, and the check that it has settled."""

import numpy as np

import wrdata

TAPS = 8
# a line more than 5% from one period is on the wrong side of the detector, not dithering about lock
FALSE_LOCK = 0.05
# a settled bang-bang loop swings about its lock point; each swing must pass the mean by this much
HYSTERESIS = 10e-12
TURNS = 2
# a line whose eight stages stay within 150 ps of their mean, under 19 ps a stage and half the tdc sweep's phase
# step, misleads none of the figures the benches read, so it needs no turns to count as settled; at ss, -40 C the
# locked loop wanders this slowly by about 90 ps, and mismatch samples approach lock by up to 260 ps
QUIET = 150e-12


def clock(waves):
    """Logic level and period of the clock column, in V and s."""
    level = waves["v(clk)"].max() / 2
    if level < 0.25:
        raise ValueError("the clock never swings")
    edges = wrdata.crossings(waves["time"], waves["v(clk)"], level)
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    return level, float(np.median(np.diff(edges)))


def columns(prefix):
    """Column names of the line input and taps 1 to 8 of the instance prefix, such as 'xdut.'."""
    return [f"v({prefix}line)"] + [f"v({prefix}s_{k})" for k in range(1, TAPS + 1)]


def edge_chains(waves, prefix, level, rising=True):
    """For each edge at the line input, its time there and at taps 1 to 8, one row an edge.

    Each edge is followed tap by tap: odd taps invert, and the edge at a tap is the first one of its direction after the
    edge at the tap before. A stage slower than half a period swallows the pulse, so a stage that passes it is faster
    than that and the edge found is its own. An edge that does not reach tap 8 before the waves end is left out.
    """
    time = waves["time"]
    names = columns(prefix)
    inputs = wrdata.crossings(time, waves[names[0]], level, rising=rising)
    taps = [wrdata.crossings(time, waves[name], level, rising=rising ^ (k % 2 == 1))
            for k, name in enumerate(names[1:], 1)]
    chains = []
    for edge in inputs:
        chain = [edge]
        for tap in taps:
            later = tap[tap > chain[-1]]
            if not len(later):
                break
            chain.append(later[0])
        else:
            chains.append(chain)
    return np.array(chains).reshape(-1, TAPS + 1)


def line_delays(waves, prefix, level):
    """Input edge times and the delay of each rising edge from the line input to tap 8, in s."""
    chains = edge_chains(waves, prefix, level)
    return chains[:, 0], chains[:, -1] - chains[:, 0]


def stage_delays(waves, prefix, level, start, end):
    """Mean delay of stages 1 to 8 for a rising and for a falling input, in s, over input edges from start to end.

    Stage k's input is tap k - 1 (the line input for stage 1); odd stages see the clock's rising edge as a rising input.
    """
    rising = falling = np.zeros(TAPS)
    for clock_rising in (True, False):
        chains = edge_chains(waves, prefix, level, rising=clock_rising)
        chains = chains[(chains[:, 0] >= start) & (chains[:, 0] <= end)]
        if not len(chains):
            raise ValueError(f"no {'rising' if clock_rising else 'falling'} edge crosses the line from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
        steps = np.mean(np.diff(chains, axis=1), axis=0)
        input_rises = np.array([(k % 2 == 0) == clock_rising for k in range(TAPS)])
        rising = np.where(input_rises, steps, rising)
        falling = np.where(input_rises, falling, steps)
    return rising, falling


def settled(delays, period):
    """Mean error against one period and peak-to-peak swing of the line over a check window, in s, once it has settled.

    The loop has settled when the mean lies within FALSE_LOCK of the period, and the line either stays within QUIET of
    its mean, or swings about it: passing it by HYSTERESIS at least TURNS times, the first of them within the first
    half of the window. A line that still approaches lock from one side passes its mean once, late or never.
    """
    if len(delays) < 8:
        raise ValueError(f"only {len(delays)} edges cross the line in the check window")
    mean = float(np.mean(delays))
    if abs(mean - period) > FALSE_LOCK * period:
        raise ValueError(f"not locked: eight stages take {mean * 1e9:.3f} ns against a {period * 1e9:.3f} ns period")
    swing = float(np.ptp(delays))
    if np.max(np.abs(delays - mean)) <= QUIET:
        return mean - period, swing
    side, turns, first = 0, 0, None
    for index, delay in enumerate(delays):
        now = 1 if delay > mean + HYSTERESIS else -1 if delay < mean - HYSTERESIS else side
        if side and now != side:
            turns += 1
            first = index if first is None else first
        side = now
    if turns < TURNS or first > len(delays) / 2:
        where = "never" if first is None else f"first at cycle {first} of {len(delays)}"
        raise ValueError(f"not settled: eight stages swing by {swing * 1e12:.0f} ps and pass their mean {turns} times "
                         f"in the check window, {where}")
    return mean - period, swing
