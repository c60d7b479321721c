import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "run_times.py"


def write_log(folder, configuration, bench, point, seconds, name="run.log"):
    """A run.log with one CPU line for each value in seconds, each the total so far, among lines ngspice also prints."""
    path = Path(folder) / configuration / "spec" / bench / point / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: period_cap", "", "No. of Data Rows : 8854"]
    for value in seconds:
        lines += [f"run cpu seconds: {value}", "Total analysis time (seconds) = 9999.000"]
    lines += ["supply_level        =  1.200000e+00", ""]
    path.write_text("\n".join(lines))


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def rows(stdout):
    """{(configuration, bench): fields after the bench} and the total, from the printed table."""
    lines = stdout.splitlines()
    assert lines[0].split() == ["configuration", "bench", "runs", "CPU", "min", "longest"]
    table = {tuple(line.split()[:2]): line.split()[2:] for line in lines[1:-1]}
    assert lines[-1].split()[0] == "total"
    return table, lines[-1].split()[1:]


def test_known_times(tmp_path):
    # whole's longest run comes first and prints twice, its total so far and then its total; power's comes last
    write_log(tmp_path, "period_cap", "whole", "p1", ["600.6", "1500.0"])
    write_log(tmp_path, "period_cap", "whole", "p2", ["600.00"])
    write_log(tmp_path, "period_cap", "power", "p1", ["300.0"])
    write_log(tmp_path, "period_cap", "power", "p2", ["2100.0"])
    write_log(tmp_path, "period_cap", "power", "p3", [])
    write_log(tmp_path, "tdc_core", "whole", "p1", ["270.0"])

    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    table, total = rows(done.stdout)
    assert table == {
        ("period_cap", "power"): ["3", "40.0", "35.0", "(1", "without", "a", "CPU", "time)"],
        ("period_cap", "whole"): ["2", "35.0", "25.0"],
        ("tdc_core", "whole"): ["1", "4.5", "4.5"],
    }
    assert total == ["79.5"]


def test_empty_folder_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "no run.log" in done.stderr
    assert done.stdout == ""


def test_log_outside_the_layout_is_not_counted(tmp_path):
    write_log(tmp_path, "period_cap", "whole", "p1", ["600.0"])
    (tmp_path / "period_cap" / "spec" / "whole" / "p1" / "run.log").rename(tmp_path / "period_cap" / "run.log")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "no run.log" in done.stderr


def test_wrong_argument_count_fails(tmp_path):
    write_log(tmp_path, "period_cap", "whole", "p1", ["600.0"])
    for arguments in [(), (tmp_path, tmp_path)]:
        done = run(*arguments)
        assert done.returncode != 0
        assert "usage" in done.stderr
        assert done.stdout == ""


def test_command_benches_count(tmp_path):
    write_log(tmp_path, "period_cap", "agreement", "tt", ["720.0"], name="command.log")
    write_log(tmp_path, "period_cap", "agreement", "ss_hot", ["1080.0"], name="command.log")
    write_log(tmp_path, "period_cap", "ramp", "tt", ["60.0"])

    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    table, total = rows(done.stdout)
    assert table == {("period_cap", "agreement"): ["2", "30.0", "18.0"], ("period_cap", "ramp"): ["1", "1.0", "1.0"]}
    assert total == ["31.0"]
