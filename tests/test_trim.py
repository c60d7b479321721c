import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

VDD = 1.2
STEP = 10e-12
FIRST_EDGE = 1e-9
BUFFER = 50e-12
RAMP = 50e-12


def square(time, edges, ramp=RAMP):
    """High from each rising edge for half a period, with straight edges so that crossings interpolate exactly."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / ramp, 0, 1) - np.clip((time - edge - trim.PERIOD / 2) / ramp, 0, 1)
    return VDD * level


def write_waves(folder, tau_of_code, first_stage=520e-12):
    """A line whose interior stages take tau_of_code(code) while that code is held; tap 1 inverts."""
    stop = trim.code_start(len(trim.CODES))
    time = np.arange(0, stop, STEP)
    inputs = FIRST_EDGE + BUFFER + trim.PERIOD * np.arange(int((stop - FIRST_EDGE) / trim.PERIOD))
    codes = np.clip(((inputs - trim.LOCK) // trim.HOLD).astype(int), 0, 7)
    taus = np.array([tau_of_code(code) for code in codes])
    firsts = inputs + first_stage
    lasts = firsts + 7 * taus
    # tap 1 is high while the inverted line is high, from half a period after each input edge
    columns = [time, square(time, inputs), square(time, firsts - trim.PERIOD / 2), square(time, lasts)]
    path = Path(folder) / "trim_waves.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(trim.COLUMNS), comments="", fmt="%.6e")
    return path


def delays_of(path):
    return trim.stage_delays(trim.read_waves(path))


def test_known_delays(tmp_path):
    taus = delays_of(write_waves(tmp_path, lambda code: (470 + 10 * code) * 1e-12))
    for code in trim.CODES:
        assert taus[code] == pytest.approx((470 + 10 * code) * 1e-12, abs=0.2e-12)
    assert trim.pick(taus) == 3


def test_falling_delays_other_order(tmp_path):
    taus = delays_of(write_waves(tmp_path, lambda code: (548 - 10 * code) * 1e-12))
    assert taus[0] == pytest.approx(548e-12, abs=0.2e-12)
    assert trim.pick(taus) == 5


def test_first_stage_left_out(tmp_path):
    # a slow first stage moves no interior delay
    taus = delays_of(write_waves(tmp_path, lambda code: 500e-12, first_stage=900e-12))
    assert taus[5] == pytest.approx(500e-12, abs=0.2e-12)


def test_pick_nearest_both_orders():
    rising = {code: (440 + 20 * code) * 1e-12 for code in range(8)}
    assert trim.pick(rising) == 3
    falling = {code: (580 - 20 * code) * 1e-12 for code in range(8)}
    assert trim.pick(falling) == 4


def test_pick_needs_every_code():
    with pytest.raises(ValueError):
        trim.pick({code: 500e-12 for code in range(7)})


def test_trim_sources_step_the_code():
    text = trim.trim_sources()
    assert text.count("pwl(") == 3
    # code 5 sets bits 0 and 2
    assert f"{trim.code_start(5) + 100e-12:.4e} {{vdd}}" in text.split("\n")[0]
    assert f"{trim.code_start(5) + 100e-12:.4e} 0" in text.split("\n")[1]


def test_deck_includes_header_and_cells():
    text = trim.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "uic" in text and "vctrl)=0" in text


def test_garbled_waves_fail(tmp_path):
    path = write_waves(tmp_path, lambda code: 500e-12)
    path.write_text(path.read_text().replace("v(xdut.s_8)", "v(xdut.s_7)", 1))
    with pytest.raises(ValueError, match="columns"):
        delays_of(path)


def test_truncated_waves_fail(tmp_path):
    path = write_waves(tmp_path, lambda code: 500e-12)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="code"):
        delays_of(path)


def test_ignored_initial_condition_fails():
    with pytest.raises(ValueError, match="non-existent"):
        trim.check_log("Warning : IC on non-existent node - xdut.xbias.vctrl, ignored\n")
    with pytest.raises(ValueError, match="ngspice"):
        trim.check_log("Error: unknown subckt: xdut\n")
    trim.check_log("Note: Starting dynamic gmin stepping\n")


def test_exits_nonzero_without_environment(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_exits_nonzero_when_simulation_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert done.returncode != 0
    assert not (tmp_path / "trim.inc").exists()
