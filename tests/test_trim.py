import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

PERIOD = 4e-9


def crossings(delays, first=21e-9):
    """First crossings after the settling time for a line with the given stage delays (stages 2 to 8)."""
    times, now = {}, first
    for tap in range(1, 9):
        if tap > 1:
            now += delays[tap - 2]
        edge = "fall" if tap % 2 else "rise"
        # the first crossing after the settling time may come from an earlier clock edge
        seen = now - PERIOD * ((now - 20e-9) // PERIOD)
        times[tap, edge] = seen
        times[tap, "rise" if edge == "fall" else "fall"] = seen + PERIOD / 2
    return times


def log_of(times):
    return "\n".join(f"s{tap}_{edge}              =  {value:.6e}" for (tap, edge), value in times.items())


def test_known_delay():
    assert trim.stage_delay(crossings([500e-12] * 7)) == pytest.approx(500e-12, rel=1e-6)
    assert trim.stage_delay(crossings([250e-12] * 7)) == pytest.approx(250e-12, rel=1e-6)


def test_unequal_stages_either_order():
    delays = [400e-12, 600e-12] * 3 + [400e-12]
    assert trim.stage_delay(crossings(delays)) == pytest.approx(3400e-12 / 7, rel=1e-6)
    assert trim.stage_delay(crossings(delays[::-1])) == pytest.approx(3400e-12 / 7, rel=1e-6)


def test_wrap_across_period():
    # the line holds more than a period, so later taps cross before earlier ones
    assert trim.stage_delay(crossings([640e-12] * 7, first=23.9e-9)) == pytest.approx(640e-12, rel=1e-6)


def test_falling_edge_not_taken():
    times = crossings([500e-12] * 7)
    for tap in range(2, 9, 2):
        times[tap, "fall"] += 100e-12
    assert trim.stage_delay(times) == pytest.approx(500e-12, rel=1e-6)


def test_read_crossings_round_trip():
    times = crossings([510e-12] * 7)
    assert trim.read_crossings(log_of(times)) == pytest.approx(times)


def test_missing_measure_fails():
    times = crossings([510e-12] * 7)
    del times[5, "rise"]
    with pytest.raises(ValueError, match="s5_rise"):
        trim.read_crossings(log_of(times))


def test_failed_measure_fails():
    text = log_of(crossings([510e-12] * 7)) + "\ns3_fall              =   failed"
    with pytest.raises(ValueError):
        trim.read_crossings(text)


def test_ngspice_error_fails():
    text = "Error: unknown subckt: xdut\n" + log_of(crossings([510e-12] * 7))
    with pytest.raises(ValueError, match="ngspice"):
        trim.read_crossings(text)


def test_pick_nearest_both_orders():
    rising = {code: (440 + 20 * code) * 1e-12 for code in range(8)}
    assert trim.pick(rising) == 3
    falling = {code: (580 - 20 * code) * 1e-12 for code in range(8)}
    assert trim.pick(falling) == 4


def test_pick_needs_every_code():
    with pytest.raises(ValueError):
        trim.pick({code: 500e-12 for code in range(7)})


def test_deck_sets_code_and_includes():
    text = trim.deck(5, "/run/header.spice", "/run/cells.spice")
    assert ".param trim_code=5" in text
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert text.count(".meas tran s") == 16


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
