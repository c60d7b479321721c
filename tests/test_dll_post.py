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


def write_waves(folder, fast, slow, cycles=160, stalled=0):
    """Line delays in s for the fast and the slow start, each a function of the cycle index.

    Each stage takes an eighth of the delay and odd taps invert. The first `stalled` input pulses of the slow start
    reach no tap, as when the slow end swallows them.
    """
    time = np.arange(0, FIRST_EDGE + (cycles + 2) * PERIOD, STEP)
    clock_edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    columns = [time, square(time, clock_edges)]
    for delay, skip in ((fast, 0), (slow, stalled)):
        inputs = clock_edges + BUFFER
        delays = np.array([delay(k) for k in range(cycles)])
        columns.append(square(time, inputs))
        for stage in range(1, 9):
            edges = (inputs + delays * stage / 8)[skip:]
            wave = square(time, edges)
            columns.append(VDD - wave if stage % 2 else wave)
        columns.append(np.full_like(time, 0.5))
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


def test_known_lock(tmp_path):
    # from 2.4 ns over 100 cycles, the line stays within 40 ps of T from cycle 98 on
    write_waves(tmp_path, approach(2.4e-9, 100), approach(6e-9, 40))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "lock_cycles_fast = 98" in done.stdout
    assert "lock_cycles_slow = 40" in done.stdout
    assert "lock_cycles = 98" in done.stdout
    assert "dither_ps = 2.50" in done.stdout
    assert "phase_error_ps = 0.00" in done.stdout


def test_worst_start_either_order(tmp_path):
    write_waves(tmp_path, approach(3.2e-9, 30), approach(5.6e-9, 90))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "lock_cycles_slow = 88" in done.stdout
    assert "lock_cycles = 88" in done.stdout


def test_swallowed_first_pulses(tmp_path):
    # the slow start's first 12 pulses reach no tap; counting edges at tap 8 would pair each input with the edge
    # twelve periods later and call the line unlocked
    write_waves(tmp_path, approach(2.4e-9, 100), approach(6e-9, 40), stalled=12)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "lock_cycles_slow = 40" in done.stdout
    assert "phase_error_slow_ps = 0.00" in done.stdout


def test_phase_error_sign(tmp_path):
    write_waves(tmp_path, lambda k: PERIOD + 25e-12, lambda k: PERIOD - 15e-12)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "phase_error_fast_ps = 25.00" in done.stdout
    assert "phase_error_slow_ps = -15.00" in done.stdout
    assert "phase_error_ps = 25.00" in done.stdout
    assert "lock_cycles = 0" in done.stdout


def test_false_lock_fails(tmp_path):
    # a line that settles 300 ps short of the period is not locked
    write_waves(tmp_path, lambda k: PERIOD - 300e-12, approach(5e-9, 20))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not locked" in done.stderr


def test_wandering_line_fails(tmp_path):
    # 60 ps steps about the period never settle within 40 ps of their mean
    write_waves(tmp_path, lambda k: PERIOD + (60e-12 if k % 2 else -60e-12), approach(5e-9, 20))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not settled" in done.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_header_fails(tmp_path):
    path = write_waves(tmp_path, approach(3e-9, 20), approach(5e-9, 20))
    path.write_text(path.read_text().replace("v(xslow.s_8)", "v(xslow.s_9)", 1))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_short_run_fails(tmp_path):
    write_waves(tmp_path, approach(3e-9, 20), approach(5e-9, 20), cycles=30)
    done = run(tmp_path)
    assert done.returncode != 0
