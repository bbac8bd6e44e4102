"""Tests of tools/loop_figures.py: the main job's figures from signoff's values table."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loop_figures  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
VALUES = HEADER + """\
random_jitter,tt,31.37,ps,schematic
cold_lock,tt,5.607,us,schematic
phase_margin,tt,57.66,deg,schematic
phase_margin,tt,57.33,deg,schematic
bandwidth,tt,3.949,MHz,schematic
bandwidth,tt,4.116,MHz,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_known_table(tmp_path):
    lines = loop_figures.summary(loop_figures.read_values(write(tmp_path, VALUES)))
    assert lines == ["bandwidth: 3.949 to 4.116 MHz", "phase_margin: 57.33 to 57.66 deg",
                     "cold_lock: 5.607 us", "random_jitter: 31.37 ps"]


def test_span_in_either_order(tmp_path):
    swapped = VALUES.replace("3.949", "X").replace("4.116", "3.949").replace("X", "4.116")
    lines = loop_figures.summary(loop_figures.read_values(write(tmp_path, swapped)))
    assert lines[0] == "bandwidth: 3.949 to 4.116 MHz"


def test_missing_row_fails(tmp_path):
    text = "".join(line + "\n" for line in VALUES.splitlines() if "cold_lock" not in line)
    with pytest.raises(loop_figures.FigureError, match="cold_lock"):
        loop_figures.summary(loop_figures.read_values(write(tmp_path, text)))


@pytest.mark.parametrize("text", [HEADER + "cold_lock,tt,,us,schematic\n",
                                  HEADER + "cold_lock,tt,nan,us,schematic\n",
                                  HEADER + "cold_lock,tt,5.6.1,us,schematic\n",
                                  "cold_lock,tt,5.6,us\n", ""])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(loop_figures.FigureError):
        loop_figures.read_values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop_figures.FigureError):
        loop_figures.read_values(str(tmp_path / "none.csv"))
