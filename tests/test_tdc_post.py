import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "tdc_post.py"
spec = importlib.util.spec_from_file_location("tdc_post", SCRIPT)
tdc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_post)

VDD = 1.2
PERIOD = 4e-9
STEP = 10e-12
FIRST_CLOCK = 1e-9
BUFFER = 100e-12


def write_sweep(folder, rise, fall, stops=120, lone=()):
    """An ideal line whose stages take rise to pull their output up and fall to pull it down; stop phase steps 40 ps.

    lone holds (tap index, stop index) pairs whose sample is inverted, as a flip-flop read at its switching moment.
    """
    time = np.arange(0, 20.8e-9 + stops * (PERIOD + 40e-12) + 3e-9, STEP)
    clock = ((time - FIRST_CLOCK) % PERIOD < PERIOD / 2) & (time >= FIRST_CLOCK)
    stop_times = 20.8e-9 + np.arange(stops) * (PERIOD + 40e-12)
    stop = np.zeros_like(time, dtype=bool)
    for start in stop_times:
        stop |= (time >= start - 1e-15) & (time < start + 1.9e-9)
    # stage i inverts, so the rising clock edge makes output i fall when i is odd
    up = np.cumsum([fall if i % 2 else rise for i in range(1, 9)])
    down = np.cumsum([rise if i % 2 else fall for i in range(1, 9)])
    columns = [time, VDD * clock, VDD * stop]
    for k in range(8):
        held = np.zeros_like(time, dtype=bool)
        for index, start in enumerate(stop_times):
            since_rise = (start - FIRST_CLOCK - BUFFER - up[k]) % PERIOD
            since_fall = (start - FIRST_CLOCK - PERIOD / 2 - BUFFER - down[k]) % PERIOD
            level = (since_rise < since_fall) ^ (k % 2 == 0)
            level ^= (k, index) in lone
            held = np.where(time >= start - 1e-15, level, held)
        columns.append(VDD * held)
    path = Path(folder) / "tdc_taps.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(tdc_post.COLUMNS), comments="", fmt="%.6e")
    return path


def figures_of(path):
    widths = tdc_post.bin_widths(tdc_post.read_waves(path))
    return widths, *tdc_post.figures(widths)


def test_known_bins(tmp_path):
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=560e-12, fall=440e-12))
    expected = np.array([560, 440, 560, 440, 560, 440, 560]) * 1e-12
    assert widths == pytest.approx(expected, abs=1e-12)
    assert lsb == pytest.approx(508.571e-12, abs=0.5e-12)
    assert dnl == pytest.approx(0.1348, abs=1e-3)


def test_unequal_bins_other_order(tmp_path):
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=440e-12, fall=560e-12))
    expected = np.array([440, 560, 440, 560, 440, 560, 440]) * 1e-12
    assert widths == pytest.approx(expected, abs=1e-12)
    assert lsb == pytest.approx(491.429e-12, abs=0.5e-12)
    assert dnl == pytest.approx(0.1395, abs=1e-3)


def codes_of(path):
    return tdc_post.code_widths(tdc_post.read_waves(path))


def test_known_code_bins(tmp_path):
    codes, period = codes_of(write_sweep(tmp_path, rise=560e-12, fall=440e-12))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert codes == pytest.approx(np.array([440, 560, 440, 560, 560, 440, 560, 440]) * 1e-12, abs=1e-12)
    assert tdc_post.code_dnl(codes, period) == pytest.approx(0.12, abs=1e-3)


def test_code_bins_other_order(tmp_path):
    codes, period = codes_of(write_sweep(tmp_path, rise=440e-12, fall=560e-12))
    assert codes == pytest.approx(np.array([560, 440, 560, 440, 440, 560, 440, 560]) * 1e-12, abs=1e-12)


def test_short_line_widens_codes_zero_and_four(tmp_path):
    # equal stages of 440 ps leave T/2 - 3 tau = 680 ps to codes 4 and 0, which the tap bins never see
    write_sweep(tmp_path, rise=440e-12, fall=440e-12)
    codes, period = codes_of(tmp_path / "tdc_taps.txt")
    assert codes == pytest.approx(np.array([680, 440, 440, 440, 680, 440, 440, 440]) * 1e-12, abs=1e-12)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tap_dnl_lsb = 0.0000" in done.stdout
    assert "code_dnl_lsb = 0.3600" in done.stdout
    assert "\ndnl_lsb = 0.3600" in done.stdout


def test_lone_sample_is_not_an_arrival(tmp_path):
    # tap 6 reads high at one stop 1 ns before the edge reaches it; the bins must stay as without it
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=520e-12, fall=520e-12, lone={(5, 60)}))
    assert widths == pytest.approx(np.full(7, 520e-12), abs=1e-12)
    assert dnl == pytest.approx(0, abs=1e-6)


def test_worst_bin_either_side():
    # wide bin last, then narrow bin last
    assert tdc_post.figures(np.array([500, 500, 450, 500, 500, 500, 650]) * 1e-12)[1] == pytest.approx(650 / (3600 / 7) - 1)
    assert tdc_post.figures(np.array([600, 500, 500, 500, 500, 500, 350]) * 1e-12)[1] == pytest.approx(1 - 350 / (3450 / 7))


def test_main_prints_figures(tmp_path):
    write_sweep(tmp_path, rise=520e-12, fall=520e-12)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "lsb_ps = 520.00" in done.stdout
    assert "dnl_lsb = 0.0000" in done.stdout


def test_short_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="no arrival"):
        figures_of(write_sweep(tmp_path, rise=520e-12, fall=520e-12, stops=40))


def test_garbled_header_fails(tmp_path):
    path = write_sweep(tmp_path, rise=520e-12, fall=520e-12)
    path.write_text(path.read_text().replace("v(tap_q3)", "v(tap_x3)", 1))
    with pytest.raises(ValueError, match="columns"):
        tdc_post.read_waves(path)


def test_truncated_file_fails(tmp_path):
    path = write_sweep(tmp_path, rise=520e-12, fall=520e-12)
    path.write_text("\n".join(path.read_text().split("\n")[:50]) + "\n1.0e-9 0.5\n")
    with pytest.raises(ValueError):
        tdc_post.read_waves(path)


def test_missing_file_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
