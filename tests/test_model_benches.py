import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import agreement  # noqa: E402
import model_blocks  # noqa: E402
import noise as noise_bench  # noqa: E402
import spice_run  # noqa: E402
from model.fits import DelayFit  # noqa: E402
from model.transfer import Transfer  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
reference_threshold_ns=  3.05495e+02
reference_cmp_ns    =  3.10914e+02
noise_uv = 74.25
"""

CURRENT = 2e-6
NODE = 0.5e-12
REFERENCE = 2.35e-12
DELAY = DelayFit(4e-9, 1.0e-6, -0.5e-3)


def test_values_reads_both_layouts():
    found = spice_run.values(LOG, ["reference_threshold_ns", "reference_cmp_ns", "noise_uv"])
    assert found == {"reference_threshold_ns": 305.495, "reference_cmp_ns": 310.914, "noise_uv": 74.25}


@pytest.mark.parametrize("text, message", [
    ("noise_uv = 1\n", "0 lines 'reference_cmp_ns"),
    (LOG + "reference_cmp_ns = 311\n", "2 lines"),
    (LOG.replace("3.10914e+02", "nan"), "not a number"),
    (LOG.replace("3.10914e+02", "3.1q"), "not a number"),
])
def test_values_fails_on_missing_repeated_or_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        spice_run.values(text, ["reference_cmp_ns"])


def test_check_log_fails_on_an_error_or_a_failed_measure():
    with pytest.raises(RuntimeError, match="failed"):
        spice_run.check_log("deck", "meas tran cmp_4 when ... failed!\n")
    with pytest.raises(RuntimeError, match="Error"):
        spice_run.check_log("deck", "Error: unknown subckt comparator\n")
    spice_run.check_log("deck", LOG)


def test_assemble_makes_includes_absolute_and_sets_params(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include part.inc\n.param stops=110\nshell sh $ROOT/x.sh\n.end\n")
    text = spice_run.assemble(deck, "/h/header.spice", "/h/cells.spice", {"stops": 55})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path / 'part.inc'}" in lines
    assert ".param stops=55" in lines and ".param stops=110" not in lines
    assert f"shell sh {spice_run.ROOT}/x.sh" in lines
    with pytest.raises(ValueError, match="not one"):
        spice_run.assemble(deck, "/h/header.spice", "/h/cells.spice", {"phase_step": "80p"})


def test_assemble_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError, match="does not exist"):
        spice_run.assemble(deck, "h", "n")


def crossings():
    """Ramp runs of a known transfer: crossing, comparator edge and slope for each ramp."""
    ramps = {"reference": REFERENCE}
    ramps.update({f"sensor_{name}": value + NODE for name, value in model_blocks.SENSORS.items()})
    found = {}
    for ramp, total in ramps.items():
        slope = CURRENT / total
        crossing = total * model_blocks.THRESHOLD / CURRENT
        found[ramp] = (crossing, crossing + DELAY(slope), slope)
    return found


def test_transfer_recovers_known_parameters():
    transfer = model_blocks.transfer(crossings(), 50e-12)
    assert transfer.current == pytest.approx(CURRENT, rel=1e-9)
    assert transfer.node == pytest.approx(NODE, rel=1e-9)
    assert transfer.reference == pytest.approx(REFERENCE, rel=1e-9)
    assert transfer.delay.offset == pytest.approx(DELAY.offset, rel=1e-6)
    assert transfer.delay.coefficient == pytest.approx(DELAY.coefficient, rel=1e-6)
    assert transfer.delay.input_offset == pytest.approx(DELAY.input_offset, rel=1e-6)
    assert transfer.stop_path == 50e-12


def test_transfer_fails_on_a_ramp_that_falls():
    found = crossings()
    crossing, edge, slope = found["sensor_4p"]
    found["sensor_4p"] = (found["sensor_1p"][0] * 0.5, edge, slope)
    with pytest.raises(ValueError):
        model_blocks.transfer(found, 0)


def circuit_for(transfer, sensor):
    """Codes that the circuit would read for a sensor, at the nearest bin centres."""
    lsb = 0.5e-9
    return {"code_ref": round(transfer.reference_time() / lsb - 0.5),
            "code_sen": round(transfer.sensor_time(sensor) / lsb - 0.5),
            "crossing_ref_ns": 300.0, "crossing_sen_ns": 400.0, "stop_ref_ns": 305.0, "stop_sen_ns": 405.0}


def error_ff(lines):
    return float(next(line for line in lines if line.startswith("model_error_ff")).split("=")[1])


def test_report_reads_the_error_as_capacitance_in_both_orders():
    transfer = Transfer(CURRENT, 0.3, REFERENCE, NODE, DELAY, 0.0)
    assert error_ff(agreement.report(transfer, circuit_for(transfer, agreement.SENSOR))) < 1.5

    # codes of a sensor 20 fF above and 20 fF below read about 20 fF either way
    above = error_ff(agreement.report(transfer, circuit_for(transfer, agreement.SENSOR + 20e-15)))
    below = error_ff(agreement.report(transfer, circuit_for(transfer, agreement.SENSOR - 20e-15)))
    assert above == pytest.approx(20, abs=1.5)
    assert below == pytest.approx(20, abs=1.5)


def test_report_prints_the_model_crossing_times():
    transfer = Transfer(CURRENT, 0.3, REFERENCE, NODE, DELAY, 0.0)
    lines = dict(line.split(" = ") for line in agreement.report(transfer, circuit_for(transfer, 2e-12))[1:])
    assert float(lines["model_crossing_ref_ns"]) == pytest.approx(REFERENCE * 0.3 / CURRENT * 1e9, rel=1e-6)
    assert float(lines["model_crossing_sen_ns"]) == pytest.approx((2e-12 + NODE) * 0.3 / CURRENT * 1e9, rel=1e-6)
    assert float(lines["model_cmp_sen_ns"]) > float(lines["model_crossing_sen_ns"])


def test_inl_file_is_flat_for_a_constant_delay(tmp_path):
    transfer = Transfer(CURRENT, 0.3, REFERENCE, NODE, DelayFit(5e-9, 0.0), 0.0)
    assert agreement.write_inl(tmp_path / "inl.csv", transfer) < 1e-9
    lines = (tmp_path / "inl.csv").read_text().splitlines()
    assert lines[0] == "sensor_pf,stop_time_ns,inl_pct"
    assert len(lines) == 102
    assert lines[1].startswith("2.0000,") and lines[-1].startswith("4.0000,")
    # the crossing at 2.0 pF plus the 5 ns delay
    assert float(lines[1].split(",")[1]) == pytest.approx((2e-12 + NODE) * 0.3 / CURRENT * 1e9 + 5, rel=1e-6)


def test_inl_file_bows_with_a_slope_dependent_delay(tmp_path):
    # k / sqrt(S) grows as the square root of the ramp's capacitance, which bows above its chord
    transfer = Transfer(CURRENT, 0.3, REFERENCE, NODE, DelayFit(0.0, 5e-6), 0.0)
    worst = agreement.write_inl(tmp_path / "inl.csv", transfer)
    middle = float((tmp_path / "inl.csv").read_text().splitlines()[51].split(",")[2])
    assert worst > 1e-4
    assert middle > 0 and middle == pytest.approx(worst, rel=0.05)


def test_histogram_file_counts_every_estimate(tmp_path):
    estimates = np.array([3.999e-12, 4.0e-12, 4.0e-12, 4.001e-12, 4.002e-12])
    noise_bench.write_histogram(tmp_path / "histogram.csv", estimates)
    lines = (tmp_path / "histogram.csv").read_text().splitlines()
    assert lines[0] == "low_ff,high_ff,count"
    rows = [line.split(",") for line in lines[1:]]
    assert len(rows) == 41
    assert sum(int(row[2]) for row in rows) == 5
    assert float(rows[0][0]) < 3999.0 + 1e-6 and float(rows[-1][1]) > 4001.0
    with pytest.raises(ValueError):
        noise_bench.write_histogram(tmp_path / "bad.csv", np.array([4e-12, float("nan")]))
