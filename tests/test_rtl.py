import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def test_top_compiles(tmp_path):
    assert logic.RTL, "no rtl/*.sv"
    logic.compile_design("period_cap_ctrl", logic.RTL, tmp_path / "period_cap_ctrl.vvp")


@pytest.mark.parametrize("bench", logic.BENCHES)
def test_bench(bench, tmp_path):
    log = logic.run_bench(bench, tmp_path)
    print(log)
    checks, failures = logic.summary(bench, log)
    assert checks > 0 and failures == 0, log


def test_summary_reads_counts():
    assert logic.summary("decode_sweep", "x\ndecode_sweep: 998 checks, 3 failures, FAIL\n") == (998, 3)


@pytest.mark.parametrize("log", [
    "",
    "decode_sweep: 10 checks, 0 failures, PASS\ndecode_sweep: 10 checks, 0 failures, PASS\n",
    "decode_sweep: 10 checks, 2 failures, PASS\n",
    "decode_sweep: 0 checks, 0 failures, PASS\n",
    "decode_sweep: ten checks, 0 failures, PASS\n",
])
def test_summary_rejects_missing_or_garbled(log):
    with pytest.raises(logic.BenchError):
        logic.summary("decode_sweep", log)


def test_worst_decode_error_takes_largest_magnitude():
    log = "tau 425 ps: worst error 0.74 LSB\ntau 575 ps: worst error -1.26 LSB\n"
    assert logic.worst_decode_error(log) == pytest.approx(1.26)
    swapped = "tau 575 ps: worst error -1.26 LSB\ntau 425 ps: worst error 0.74 LSB\n"
    assert logic.worst_decode_error(swapped) == pytest.approx(1.26)
    assert logic.worst_decode_error("tau 500 ps: worst error 2.50 LSB\n") == pytest.approx(2.5)


def test_worst_decode_error_needs_lines():
    with pytest.raises(logic.BenchError):
        logic.worst_decode_error("tau 425 ps: worst error x LSB\n")


def test_reset_unknowns():
    assert logic.reset_unknowns("reset_test: 4 samples with an unknown output\n") == 4
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("reset_test: 47 checks, 0 failures, PASS\n")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.compile_design("period_cap_ctrl", [tmp_path / "absent.sv"], tmp_path / "x.vvp")
