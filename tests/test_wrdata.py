import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wrdata  # noqa: E402

COLUMNS = ["time", "v(a)"]


def write(path, rows, header=" ".join(COLUMNS)):
    np.savetxt(path, rows, header=header, comments="", fmt="%.6e")
    return path


def test_crossings_known_times():
    time = np.arange(0, 10.0, 1.0)
    wave = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 0], dtype=float)
    assert wrdata.crossings(time, wave, 1.5) == pytest.approx([2.5])
    assert wrdata.crossings(time, wave, 1.5, rising=False) == pytest.approx([5.5])


def test_read_waves_round_trip(tmp_path):
    rows = np.column_stack([np.arange(200) * 1e-12, np.sin(np.arange(200))])
    waves = wrdata.read_waves(write(tmp_path / "w.txt", rows), COLUMNS)
    assert waves["v(a)"] == pytest.approx(rows[:, 1], abs=1e-6)


def test_wrong_columns_fail(tmp_path):
    rows = np.column_stack([np.arange(200) * 1e-12, np.zeros(200)])
    with pytest.raises(ValueError, match="columns"):
        wrdata.read_waves(write(tmp_path / "w.txt", rows, "time v(b)"), COLUMNS)


def test_short_or_unordered_fail(tmp_path):
    rows = np.column_stack([np.arange(50) * 1e-12, np.zeros(50)])
    with pytest.raises(ValueError, match="rows"):
        wrdata.read_waves(write(tmp_path / "short.txt", rows), COLUMNS)
    rows = np.column_stack([np.arange(200)[::-1] * 1e-12, np.zeros(200)])
    with pytest.raises(ValueError, match="increasing"):
        wrdata.read_waves(write(tmp_path / "back.txt", rows), COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wrdata.read_waves(tmp_path / "none.txt", COLUMNS)
