import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "whole.sp"
STIMULUS = ROOT / "tests" / "cases" / "release_step_stimulus.sp"


def run_case(folder, reference=(4e-3, 0.85e6), sensor=(5e-3, 0.7e6), second_fall=True):
    """reference and sensor are each ramp's (intercept in V, slope in V/s) from its release."""
    bench = DECK.read_text()
    control = bench[bench.index("\n.control") + 1:bench.index("\n.endc") + 6]
    values = {
        "REF_START": reference[0], "REF_END": reference[0] + reference[1] * 300e-9,
        "SEN_START": sensor[0], "SEN_END": sensor[0] + sensor[1] * (700e-9 - 362.25e-9),
    }
    deck = STIMULUS.read_text().replace("CONTROL", control)
    for name, value in values.items():
        deck = deck.replace(name, f"{value:.6g}")
    deck = deck.replace("SECOND_FALL", "362.2n 1.2 362.3n 0" if second_fall else "")
    (folder / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in re.findall(r"(?m)^(release_step_\w+) = (\S+)$", done.stdout)}


def test_intercepts_without_the_slopes(tmp_path):
    values = run_case(tmp_path)
    assert values["release_step_ref_mv"] == pytest.approx(4.0, abs=0.01)
    assert values["release_step_sen_mv"] == pytest.approx(5.0, abs=0.01)
    assert values["release_step_difference_mv"] == pytest.approx(1.0, abs=0.02)


def test_difference_is_sensor_less_reference(tmp_path):
    values = run_case(tmp_path, reference=(6e-3, 0.7e6), sensor=(2e-3, 0.85e6))
    assert values["release_step_difference_mv"] == pytest.approx(-4.0, abs=0.02)


def test_missing_release_prints_no_step(tmp_path):
    values = run_case(tmp_path, second_fall=False)
    assert "release_step_sen_mv" not in values
    assert "release_step_difference_mv" not in values
