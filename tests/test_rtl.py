import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LINE_MODEL = ROOT / "tests" / "rtl" / "line_model.sv"
BENCHES = ["decode_sweep", "reset_test", "sequence_test"]


def compile_design(top, sources, output):
    missing = [str(path) for path in sources if not path.is_file()]
    assert not missing, f"missing sources: {missing}"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    # iverilog reports unsupported constructs as "sorry" and may still write a file
    assert result.returncode == 0 and not re.search(r"\b(sorry|error)\b", log, re.I), log
    return log


def test_top_compiles(tmp_path):
    assert RTL, "no rtl/*.sv"
    compile_design("period_cap_ctrl", RTL, tmp_path / "period_cap_ctrl.vvp")


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    output = tmp_path / f"{bench}.vvp"
    compile_design(bench, [*RTL, LINE_MODEL, ROOT / "tests" / "rtl" / f"{bench}.sv"], output)
    result = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True,
                            timeout=600, cwd=tmp_path)
    log = result.stdout + result.stderr
    print(log)
    summary = re.findall(rf"^{bench}: (\d+) checks, (\d+) failures, (PASS|FAIL)$", log, re.M)
    assert result.returncode == 0, log
    assert len(summary) == 1, f"no summary line from {bench}\n{log}"
    checks, failures, verdict = summary[0]
    assert int(checks) > 0 and int(failures) == 0 and verdict == "PASS", log
