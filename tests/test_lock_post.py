import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from logic_waves import logic_wave as wave

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "lock_post.py"
spec = importlib.util.spec_from_file_location("lock_post", SCRIPT)
lock_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_post)

VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 1e-9
BUFFER = 60e-12
STEP = 10e-12
RAMP = 100e-12
CYCLES = 74
PS = 1e-12

# line_en rises at 40 ns and input edges cross at 4k + 1.11 ns, so the check window holds cycles 10 to 41 up to a stop
# at 167 ns and 10 to 73 to the end, 32 and 64 edges with as many odd cycles as even ones
BEGIN = 40e-9
STOP = 167e-9
# a stop after 20 ns that still comes before the check opens
EARLY_STOP = 32e-9

# graded stages, so that a rising input takes exactly one period through the line and a falling one 60 ps less
UP = (430 + 20 * np.arange(8)) * PS
DOWN = (475 + 5 * np.arange(8)) * PS


def write_waves(folder, extra, stops=(STOP,), begins=(BEGIN,)):
    """The bench's waves for a line that takes extra(k) s longer than one period in clock cycle k, an eighth of it in
    each stage, a cmp that rises at each of stops and falls 20 ns later, and a line_en that rises at each of begins
    and falls 200 ns later.

    Cycles 0 to 9 enter the line before the check opens and take 300 ps less, as a line still following its started
    bias.
    """
    time = np.arange(0, FIRST_EDGE + (CYCLES + 2) * PERIOD, STEP)
    clocks = FIRST_EDGE + PERIOD * np.arange(CYCLES)
    shift = np.array([extra(k) - (300 * PS if k < 10 else 0) for k in range(CYCLES)]) / 8
    columns = [time, wave(time, clocks, clocks + PERIOD / 2), wave(time, stops, np.add(stops, 20e-9)),
               wave(time, begins, np.add(begins, 200e-9))]

    # line input and taps 1 to 8, odd taps inverted
    rises, falls = clocks + BUFFER, clocks + BUFFER + PERIOD / 2
    columns.append(wave(time, rises, falls))
    for stage in range(8):
        rises, falls = falls + UP[stage] + shift, rises + DOWN[stage] + shift
        columns.append(wave(time, rises, falls, high=stage % 2 == 0))

    path = Path(folder) / "lock_waves.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(lock_post.COLUMNS), comments="", fmt="%.7g")
    return path


def swing(k, size=30 * PS):
    return size if k % 2 else -size


def settled(offset, size=30 * PS):
    return lambda k: offset + swing(k, size)


def run(*arguments, env=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


def test_columns():
    taps = [f"v(xdut.xtdc.s_{k})" for k in range(1, 9)]
    assert lock_post.COLUMNS == ["time", "v(clk)", "v(cmp)", "v(line_en)", "v(xdut.xtdc.line)"] + taps


@pytest.mark.parametrize("until", ["stop", "end"])
@pytest.mark.parametrize("offset, printed", [(20 * PS, "20.0"), (-15 * PS, "-15.0")])
def test_settled_line(tmp_path, until, offset, printed):
    write_waves(tmp_path, settled(offset))
    done = run(tmp_path, "--until", until)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"lock_error_ps = {printed}", "lock_swing_ps = 60.0"]


@pytest.mark.parametrize("offset, printed", [(25 * PS, "25.0"), (-15 * PS, "-15.0")])
def test_quiet_line(tmp_path, offset, printed):
    write_waves(tmp_path, settled(offset, 15 * PS))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"lock_error_ps = {printed}", "lock_swing_ps = 30.0"]


def test_quiet_drift_is_settled(tmp_path):
    # 1 ps longer every cycle moves the line by 31 ps over the window, which needs no swing about the mean
    write_waves(tmp_path, lambda k: 20 * PS + PS * (k - 10))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 35.5", "lock_swing_ps = 31.0"]


def test_default_window_ends_at_the_first_stop(tmp_path):
    # the line settles 20 ps long up to the first stop after the check opens and 40 ps short after it, swinging 50 ps
    # either way
    write_waves(tmp_path, lambda k: (20 * PS if k <= 41 else -40 * PS) + swing(k, 50 * PS),
                stops=(EARLY_STOP, STOP, 220e-9))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 20.0", "lock_swing_ps = 100.0"]

    done = run(tmp_path, "--until", "end")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = -10.0", "lock_swing_ps = 160.0"]


def test_drift_after_the_stop(tmp_path):
    # settled up to the stop, then 10 ps longer every cycle
    write_waves(tmp_path, lambda k: 20 * PS + swing(k) + 10 * PS * max(k - 41, 0))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 20.0", "lock_swing_ps = 60.0"]

    done = run(tmp_path, "--until", "end")
    assert done.returncode != 0
    assert "not settled" in done.stderr
    assert "lock_error_ps" not in done.stdout


def approach(k):
    """From 380 ps short the line approaches lock one way over cycles 10 to 29, then swings 80 ps either way about
    20 ps long."""
    return 20 * PS + (-400 * PS * (1 - (k - 10) / 20) if k < 30 else swing(k, 80 * PS))


def test_drift_before_the_stop(tmp_path):
    # over the default window the approach averages 210 ps short of the lock point, which leaves the mean 111.25 ps
    # short of one period and 269 ps from the first cycle, and the line passes the mean once
    write_waves(tmp_path, approach)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "swing by 480 ps and pass their mean 1 times in the check window, first at cycle 14 of 32" in done.stderr
    assert "lock_error_ps" not in done.stdout

    # to the end the approach takes 20 of 64 cycles, which leaves the mean 45.6 ps short, and the swing passes it on
    # every cycle
    done = run(tmp_path, "--until", "end")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = -45.6", "lock_swing_ps = 480.0"]


def test_window_opens_when_line_en_rises(tmp_path):
    # line_en rises at 121 ns, after the approach: cycles 30 to 41 swing
    write_waves(tmp_path, approach, begins=(121e-9,))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 20.0", "lock_swing_ps = 160.0"]


@pytest.mark.parametrize("until", ["stop", "end"])
def test_line_en_never_rises(tmp_path, until):
    write_waves(tmp_path, settled(20 * PS), begins=())
    done = run(tmp_path, "--until", until)
    assert done.returncode != 0
    assert "line_en never rises" in done.stderr
    assert "lock_error_ps" not in done.stdout


@pytest.mark.parametrize("offset, printed", [(180 * PS, "180.0"), (-180 * PS, "-180.0")])
def test_near_the_false_lock_limit(tmp_path, offset, printed):
    write_waves(tmp_path, settled(offset))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"lock_error_ps = {printed}", "lock_swing_ps = 60.0"]


@pytest.mark.parametrize("until", ["stop", "end"])
@pytest.mark.parametrize("ratio", [1.075, 0.925])
def test_false_lock_fails(tmp_path, until, ratio):
    write_waves(tmp_path, settled((ratio - 1) * PERIOD))
    done = run(tmp_path, "--until", until)
    assert done.returncode != 0
    assert "not locked" in done.stderr
    assert "lock_error_ps" not in done.stdout


@pytest.mark.parametrize("stops", [(), (EARLY_STOP,)], ids=["never", "before_the_check"])
def test_cmp_never_rises_in_the_check(tmp_path, stops):
    write_waves(tmp_path, settled(20 * PS), stops=stops)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "cmp never rises" in done.stderr
    assert "lock_error_ps" not in done.stdout

    done = run(tmp_path, "--until", "end")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 20.0", "lock_swing_ps = 60.0"]


def test_folder_from_signoff_dir(tmp_path):
    write_waves(tmp_path, settled(20 * PS))
    done = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lock_error_ps = 20.0", "lock_swing_ps = 60.0"]


def test_no_folder_fails():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "lock_waves.txt" in done.stderr


def test_garbled_header_fails(tmp_path):
    path = write_waves(tmp_path, settled(20 * PS))
    path.write_text(path.read_text().replace("v(xdut.xtdc.s_8)", "v(xdut.xtdc.s_9)", 1))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr
    assert "lock_error_ps" not in done.stdout
