import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
STIMULUS = ROOT / "tests" / "cases" / "power_phases_stimulus.sp"

# analog load in uA over each stretch of the case's timeline (ns); stretches that no window may use draw 999 uA
LOAD = [(0, 18.28, 999), (18.28, 34.36, 50), (34.36, 38.40, 60), (38.40, 71.40, 70), (71.40, 103.40, 80),
        (103.40, 107.00, 999), (107.00, 118.38, 90), (118.38, 134.38, 100), (134.38, 167.38, 110),
        (167.38, 199.38, 120), (199.38, 207.00, 999), (207.00, 222.26, 130), (222.26, 286.34, 140),
        (286.34, 318.34, 150), (318.34, 400.00, 999)]


def pwl(stretches):
    points = []
    for begin, end, load in stretches:
        points += [f"{begin + 0.001:.3f}n {load}u", f"{end:.3f}n {load}u"]
    return "0 999u " + " ".join(points)


def run_case(folder, load=LOAD, done_at=286.29, capture_ref=118.33):
    folder.mkdir(exist_ok=True)
    bench = DECK.read_text()
    # the case's timeline was taken from a run whose conversion started at once
    parameters = "\n".join(line for line in bench.splitlines() if line.startswith((".param", ".csparam")))
    parameters = parameters.replace(".param tready=20n", ".param tready=0")
    control = bench[bench.index("\n.control") + 1:bench.index("\n.endc") + 6]
    deck = (STIMULUS.read_text().replace("PARAMETERS", parameters).replace("CONTROL", control)
            .replace("ANALOG_LOAD", pwl(load)).replace("DONE_AT", f"{done_at}n")
            .replace("DONE_END", f"{done_at + 0.1}n")
            .replace("118.33n 0 118.43n 1.2", f"{capture_ref}n 0 {capture_ref + 0.1}n 1.2"))
    (folder / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)), done.stdout


def test_known_weighting(tmp_path):
    values, log = run_case(tmp_path)
    # lengths: reset 16.08, isolate 4.04, reference 300 to its crossing plus 11.38 from the drop of vth to the
    # capture, swap 16, sensor 600 plus 15.26, divide 64.08
    charge = (50 * 16.08 + 60 * 4.04 + 70 * 33 + 80 * 267 + 90 * 11.38 + 100 * 16 + 110 * 33 + 120 * 567
              + 130 * 15.26 + 140 * 64.08)
    window = 16.08 + 4.04 + 311.38 + 16 + 615.26 + 64.08
    assert float(values["window_ns"]) == pytest.approx(window, abs=0.2), log
    assert float(values["analog_uw"]) == pytest.approx(1.2 * charge / window, rel=2e-3)
    assert float(values["control_uw"]) == pytest.approx(120, rel=1e-3)
    assert float(values["clock_uw"]) == pytest.approx(12, rel=1e-3)
    assert float(values["power_uw"]) == pytest.approx(1.2 * charge / window + 120 + 12, rel=2e-3)
    assert float(values["ref_ramp_ns"]) == pytest.approx(311.38, abs=0.2)
    assert float(values["sen_ramp_ns"]) == pytest.approx(615.26, abs=0.2)
    assert float(values["divide_uw"]) == pytest.approx(1.2 * (140 + 100), rel=1e-3)
    assert float(values["idle_uw"]) == pytest.approx(1.2 * (150 + 100), rel=1e-3)


def test_steady_window_sets_the_ramps(tmp_path):
    doubled = [(begin, end, 2 * load if load in (80, 120) else load) for begin, end, load in LOAD]
    base, _ = run_case(tmp_path / "base")
    more, _ = run_case(tmp_path / "more", load=doubled)
    # the steady windows stand for 267 + 567 of the 1027 ns
    rise = float(more["analog_uw"]) - float(base["analog_uw"])
    assert rise == pytest.approx(1.2 * (80 * 267 + 120 * 567) / 1026.84, rel=3e-3)


def test_missing_done_prints_no_power(tmp_path):
    values, log = run_case(tmp_path, done_at=500)
    assert "power_uw" not in values
    assert "done_edge" in log and "failed" in log


def test_capture_ahead_of_the_drop_prints_no_power(tmp_path):
    values, log = run_case(tmp_path, capture_ref=100.33)
    assert "power_uw" not in values
    assert "no power is printed" in log
