import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import cpu_record  # noqa: E402


def _run(folder, span_s):
    os.makedirs(folder)
    a, b = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    for p in (a, b):
        open(p, "w").close()
    os.utime(a, (1000.0, 1000.0))
    os.utime(b, (1000.0 + span_s, 1000.0 + span_s))


def test_minutes_of_known_span(tmp_path):
    _run(tmp_path / "ring" / "tt", 90.0)
    assert cpu_record.run_minutes(tmp_path / "ring" / "tt") == pytest.approx(1.5)


def test_table_sums_samples_and_corners(tmp_path):
    _run(tmp_path / "quad" / "tt", 120.0)
    _run(tmp_path / "quad" / "ss", 60.0)
    _run(tmp_path / "quad" / "tt_sample_1", 30.0)
    _run(tmp_path / "quad" / "tt_sample_2", 90.0)
    t = cpu_record.collect(tmp_path)
    assert t["quad"] == pytest.approx({"tt": 2.0, "ss": 1.0, "tt_sample_1": 0.5,
                                       "tt_sample_2": 1.5})
    text = cpu_record.rst(t, "test run")
    assert "     - 2.0 (2)" in text          # samples: 0.5 + 1.5, two runs
    assert "     - 5.0" in text              # total of the bench
    assert "test run" in text


def test_missing_folder_raises(tmp_path):
    with pytest.raises(ValueError):
        cpu_record.collect(tmp_path / "nothing")


def test_empty_folder_raises(tmp_path):
    with pytest.raises(ValueError):
        cpu_record.collect(tmp_path)


def test_run_with_one_file_raises(tmp_path):
    d = tmp_path / "b" / "tt"
    os.makedirs(d)
    open(d / "run.sp", "w").close()
    with pytest.raises(ValueError):
        cpu_record.run_minutes(d)
