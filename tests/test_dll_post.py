import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "dll_post.py"
spec = importlib.util.spec_from_file_location("dll_post", SCRIPT)
dll_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dll_post)

VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 40e-9
BUFFER = 60e-12
STEP = 10e-12


def square(time, edges, ramp=100e-12):
    """High from each rising edge for half a period, with straight 100 ps edges so that crossings interpolate exactly."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / ramp, 0, 1) - np.clip((time - edge - PERIOD / 2) / ramp, 0, 1)
    return VDD * level


def control(time):
    """Control voltage that decays to 0.55 V and ripples 50 mV a clock period about it."""
    return 0.55 + 0.35 * np.exp(-time / 20e-9) + 0.05 * np.cos(2 * np.pi * time / PERIOD)


def write_waves(folder, delay, cycles=160, stalled=0):
    """Line delay in s as a function of the cycle index.

    Each stage takes an eighth of the delay and odd taps invert. The first `stalled` input pulses reach no tap, as when
    the slow end swallows them.
    """
    time = np.arange(0, FIRST_EDGE + (cycles + 2) * PERIOD, STEP)
    clock_edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    inputs = clock_edges + BUFFER
    delays = np.array([delay(k) for k in range(cycles)])
    columns = [time, square(time, clock_edges), square(time, inputs)]
    for stage in range(1, 9):
        wave = square(time, (inputs + delays * stage / 8)[stalled:])
        columns.append(VDD - wave if stage % 2 else wave)
    columns.append(control(time))
    path = Path(folder) / "dll_waves.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(dll_post.COLUMNS), comments="", fmt="%.6e")
    return path


def approach(start, cycles):
    """Eight stages moving linearly from start to one period within the given cycles, then alternating 10 ps about it."""
    def delay(k):
        if k < cycles:
            return start + (PERIOD - start) * k / cycles
        return PERIOD + (10e-12 if k % 2 else -10e-12)
    return delay


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_columns():
    taps = [f"v(xdut.s_{k})" for k in range(1, 9)]
    assert dll_post.COLUMNS == ["time", "v(clk)", "v(xdut.line)"] + taps + ["v(xdut.xbias_vctrl)"]


def test_known_lock(tmp_path):
    # from 2.4 ns over 100 cycles, the line stays within 40 ps of T from cycle 98 on
    write_waves(tmp_path, approach(2.4e-9, 100))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    # the mean over the last 50 cycles, not the last sample at 0.60 V nor the whole run at 0.56 V
    assert done.stdout.splitlines() == [
        "vctrl_settled = 0.5500",
        "swing_ps = 20.0",
        "lock_cycles = 98",
        "dither_ps = 2.50",
        "phase_offset_ps = 0.00",
        "phase_error_ps = 0.00",
    ]


def test_slow_start(tmp_path):
    # from 6 ns over 40 cycles, the line stays within 40 ps of T from cycle 40 on
    write_waves(tmp_path, approach(6e-9, 40))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "lock_cycles = 40" in done.stdout


def test_swallowed_first_pulses(tmp_path):
    # the first 12 pulses reach no tap; counting edges at tap 8 would pair each input with the edge twelve periods
    # later and call the line unlocked
    write_waves(tmp_path, approach(6e-9, 40), stalled=12)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "lock_cycles = 40" in done.stdout
    assert "phase_error_ps = 0.00" in done.stdout


@pytest.mark.parametrize("offset, printed", [(25e-12, "25.00"), (-15e-12, "-15.00")])
def test_phase_error_sign(tmp_path, offset, printed):
    write_waves(tmp_path, lambda k: PERIOD + offset)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"phase_offset_ps = {printed}" in done.stdout
    assert f"phase_error_ps = {printed.lstrip('-')}" in done.stdout
    assert "lock_cycles = 0" in done.stdout
    assert "dither_ps = 0.00" in done.stdout


@pytest.mark.parametrize("offset", [-300e-12, 300e-12])
def test_false_lock_fails(tmp_path, offset):
    # a line that settles 300 ps off the period is not locked
    write_waves(tmp_path, lambda k: PERIOD + offset)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not locked" in done.stderr
    assert "lock_cycles" not in done.stdout


def test_wandering_line_fails(tmp_path):
    # 60 ps steps about the period never settle within 40 ps of their mean
    write_waves(tmp_path, lambda k: PERIOD + (60e-12 if k % 2 else -60e-12))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not settled" in done.stderr
    assert "swing_ps = 120.0" in done.stdout
    assert "lock_cycles" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "dll_waves.txt" in done.stderr


def test_garbled_header_fails(tmp_path):
    path = write_waves(tmp_path, approach(3e-9, 20))
    path.write_text(path.read_text().replace("v(xdut.s_8)", "v(xdut.s_9)", 1))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_dead_clock_fails(tmp_path):
    path = write_waves(tmp_path, lambda k: PERIOD)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] *= 0.3
    np.savetxt(path, data, header=" ".join(dll_post.COLUMNS), comments="", fmt="%.6e")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "never swings" in done.stderr


def test_short_run_fails(tmp_path):
    # 52 edges are the least that leave settled cycles to judge
    write_waves(tmp_path, lambda k: PERIOD, cycles=52)
    assert run(tmp_path).returncode == 0
    write_waves(tmp_path, lambda k: PERIOD, cycles=51)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "only 51 edges reach tap 8" in done.stderr
