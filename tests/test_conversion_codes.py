import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "conversion_codes.py"
CASE = ROOT / "tests" / "cases" / "whole_run.log"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("conversion_codes", SCRIPT)
conversion_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion_codes)


def out_folder(tmp_path, text, point="tt_csense_2e-12"):
    run = tmp_path / "spec" / "whole" / point
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return tmp_path


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_known_conversion(tmp_path):
    done = run_script(out_folder(tmp_path, CASE.read_text()))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "t_ref = 715" in lines
    assert "t_sen = 595" in lines
    assert "ratio = 0.83217" in lines
    assert "crossing_ref_ns = 352.300" in lines
    assert "crossing_sen_ns = 292.393" in lines


def test_ratio_is_sensor_over_reference():
    values = conversion_codes.read_values(CASE.read_text())
    values["t_ref"], values["t_sen"] = 400.0, 800.0
    assert "ratio = 2.00000" in conversion_codes.report(values)
    values["t_ref"], values["t_sen"] = 800.0, 400.0
    assert "ratio = 0.50000" in conversion_codes.report(values)


def test_missing_log_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "0 whole-bench logs" in done.stderr


def test_two_logs_fail(tmp_path):
    out_folder(tmp_path, CASE.read_text())
    out_folder(tmp_path, CASE.read_text(), point="tt")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("t_sen               =  5.950000e+02\n", ""),
    ("t_sen               =  5.950000e+02", "t_sen               =  failed"),
    ("crossing_ref_ns     =  3.522998e+02", "crossing_ref_ns     =  3.52.2998"),
    ("t_ref               =  7.150000e+02", "t_ref               =  nan"),
])
def test_garbled_log_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    done = run_script(out_folder(tmp_path, text.replace(old, new)))
    assert done.returncode != 0
    assert "conversion report failed" in done.stderr


def test_repeated_value_fails():
    with pytest.raises(ValueError, match="2 lines"):
        conversion_codes.read_values(CASE.read_text() + "t_ref = 716\n")


def test_unfinished_conversion_fails():
    values = conversion_codes.read_values(CASE.read_text())
    values["done_level"] = 0.0
    with pytest.raises(ValueError, match="did not finish"):
        conversion_codes.report(values)
    values["done_level"], values["err_level"] = 1.0, 1.0
    with pytest.raises(ValueError, match="did not finish"):
        conversion_codes.report(values)
