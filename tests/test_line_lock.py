import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line_lock  # noqa: E402
from logic_waves import logic_wave as wave

VDD = 1.2
LEVEL = VDD / 2
PERIOD = 4e-9
FIRST_EDGE = 10e-9
STEP = 10e-12
RAMP = 100e-12
PREFIX = "xline."
PS = 1e-12

# graded stages, so that a swap of stages or of edges moves every value
UP = np.array([420, 430, 440, 450, 460, 470, 480, 490]) * PS
DOWN = np.array([560, 575, 590, 605, 620, 635, 650, 665]) * PS


def line_waves(up, down, cycles=12):
    """Waves of a line of inverting stages, stage k pulling its output up in up[k] and down in down[k] s.

    A row of up or down may hold one value a cycle instead of one for all cycles.
    """
    time = np.arange(0, FIRST_EDGE + (cycles + 3) * PERIOD, STEP)
    rises = FIRST_EDGE + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    names = line_lock.columns(PREFIX)
    waves = {"time": time, names[0]: wave(time, rises, falls)}
    for stage in range(line_lock.TAPS):
        rises, falls = falls + up[stage], rises + down[stage]
        waves[names[stage + 1]] = wave(time, rises, falls, high=stage % 2 == 0)
    return waves


def test_columns():
    assert line_lock.columns("xdut.") == ["v(xdut.line)"] + [f"v(xdut.s_{k})" for k in range(1, 9)]


def test_edge_chains_known_times():
    waves = line_waves(np.full(8, 450 * PS), np.full(8, 550 * PS))
    rises = FIRST_EDGE + PERIOD * np.arange(12)

    chains = line_lock.edge_chains(waves, PREFIX, LEVEL)
    steps = np.array([0, 550, 1000, 1550, 2000, 2550, 3000, 3550, 4000]) * PS
    assert chains.shape == (12, 9)
    assert chains == pytest.approx(rises[:, None] + RAMP / 2 + steps, abs=0.01 * PS)

    chains = line_lock.edge_chains(waves, PREFIX, LEVEL, rising=False)
    steps = np.array([0, 450, 1000, 1450, 2000, 2450, 3000, 3450, 4000]) * PS
    assert chains.shape == (12, 9)
    assert chains == pytest.approx(rises[:, None] + PERIOD / 2 + RAMP / 2 + steps, abs=0.01 * PS)


def test_edge_cut_off_by_the_end_is_left_out():
    waves = line_waves(np.full(8, 450 * PS), np.full(8, 550 * PS))
    late = waves["time"] < FIRST_EDGE + 11 * PERIOD + 2e-9
    cut = {name: values[late] for name, values in waves.items()}
    assert len(line_lock.edge_chains(cut, PREFIX, LEVEL)) == 11


def test_line_delays_known_values():
    waves = line_waves(UP, DOWN)
    times, delays = line_lock.line_delays(waves, PREFIX, LEVEL)
    assert times == pytest.approx(FIRST_EDGE + PERIOD * np.arange(12) + RAMP / 2, abs=0.01 * PS)
    # a rising input crosses the pull-downs of stages 1, 3, 5, 7 and the pull-ups of 2, 4, 6, 8
    assert delays == pytest.approx(np.full(12, 4260 * PS), abs=0.01 * PS)


@pytest.mark.parametrize("up, down", [(UP, DOWN), (DOWN, UP)], ids=["slow_pull_down", "slow_pull_up"])
def test_stage_delays_rising_and_falling(up, down):
    waves = line_waves(up, down)
    rising, falling = line_lock.stage_delays(waves, PREFIX, LEVEL, 0, 1)
    assert rising == pytest.approx(down, abs=0.01 * PS)
    assert falling == pytest.approx(up, abs=0.01 * PS)


def test_stage_delays_window():
    # every stage slows by 50 ps from cycle 6 on
    later = np.where(np.arange(12) < 6, 0, 50 * PS)
    waves = line_waves(UP[:, None] + later, DOWN[:, None] + later)

    rising, falling = line_lock.stage_delays(waves, PREFIX, LEVEL, FIRST_EDGE + 6 * PERIOD, 1)
    assert rising == pytest.approx(DOWN + 50 * PS, abs=0.01 * PS)
    assert falling == pytest.approx(UP + 50 * PS, abs=0.01 * PS)

    rising, falling = line_lock.stage_delays(waves, PREFIX, LEVEL, 0, FIRST_EDGE + 5.5 * PERIOD)
    assert rising == pytest.approx(DOWN, abs=0.01 * PS)
    assert falling == pytest.approx(UP, abs=0.01 * PS)


def test_stage_delays_empty_window_fails():
    waves = line_waves(UP, DOWN)
    with pytest.raises(ValueError, match="no rising edge"):
        line_lock.stage_delays(waves, PREFIX, LEVEL, 0, FIRST_EDGE - PERIOD)


@pytest.mark.parametrize("offset", [25 * PS, -15 * PS])
def test_settled_quiet_lock(offset):
    delays = PERIOD + offset + np.where(np.arange(60) % 2, 10 * PS, -10 * PS)
    error, swing = line_lock.settled(delays, PERIOD)
    assert error == pytest.approx(offset, abs=0.01 * PS)
    assert swing == pytest.approx(20 * PS, abs=0.01 * PS)


def test_slow_drift_within_the_band():
    # a one-way drift of 280 ps stays within 150 ps of its mean and counts as settled; 320 ps does not
    ramp = np.linspace(-0.5, 0.5, 60)
    error, swing = line_lock.settled(PERIOD + 280 * PS * ramp, PERIOD)
    assert error == pytest.approx(0, abs=0.01 * PS)
    assert swing == pytest.approx(280 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError, match="not settled"):
        line_lock.settled(PERIOD + 320 * PS * ramp, PERIOD)


def test_settled_steady_swing():
    delays = PERIOD + 50 * PS * np.sin(2 * np.pi * np.arange(80) / 30)
    error, swing = line_lock.settled(delays, PERIOD)
    # 80 cycles hold two and two thirds periods of the swing, which leaves the mean 4.73 ps high
    assert error == pytest.approx(4.73 * PS, abs=0.01 * PS)
    assert swing == pytest.approx(99.45 * PS, abs=0.01 * PS)


def test_one_sided_approach_fails():
    delays = PERIOD - 400 * PS * np.exp(-np.arange(80) / 20)
    with pytest.raises(ValueError, match="not settled"):
        line_lock.settled(delays, PERIOD)


def test_single_overshoot_fails():
    # passes the mean once, early, and stays above it
    delays = PERIOD + np.where(np.arange(80) < 10, -300 * PS, 50 * PS)
    with pytest.raises(ValueError, match="not settled"):
        line_lock.settled(delays, PERIOD)


def test_late_swing_fails():
    # swings about the mean only after a slow approach over most of the window
    cycles = np.arange(80)
    approach = -200 * PS * (1 - cycles / 64)
    swing = np.where(cycles % 2, 100 * PS, -100 * PS)
    delays = PERIOD + np.where(cycles < 64, approach, swing)
    with pytest.raises(ValueError, match="not settled.*first at cycle 42 of 80"):
        line_lock.settled(delays, PERIOD)


@pytest.mark.parametrize("ratio", [1.075, 0.925])
def test_false_lock_fails(ratio):
    delays = PERIOD * ratio + np.where(np.arange(60) % 2, 10 * PS, -10 * PS)
    with pytest.raises(ValueError, match="not locked"):
        line_lock.settled(delays, PERIOD)


def test_too_few_edges_fail():
    delays = np.full(8, PERIOD)
    assert line_lock.settled(delays, PERIOD) == pytest.approx((0, 0), abs=0.01 * PS)
    with pytest.raises(ValueError, match="only 7 edges"):
        line_lock.settled(delays[:7], PERIOD)
