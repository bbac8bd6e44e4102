"""Tests of tools/results_table.py: the datasheet's results by corner."""

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results_table  # noqa: E402

ROWS = [
    {"name": "range_high", "figure": "ring.f_high_mhz", "min": 800, "unit": "MHz"},
    {"name": "lock", "figure": "loop.lock_err_ps", "max": 50, "unit": "ps"},
    {"name": "duty_i_mismatch", "figure": "buffer.duty_i_pct", "min": 47, "max": 53, "unit": "%",
     "samples": 10},
]
VALUES = """\
row,where,value,unit,netlist
range_high,tt,1099.2,MHz,schematic
range_high,ss,904.0,MHz,schematic
range_high,ff,1307.2,MHz,schematic
lock,ff,7.2,ps,schematic
lock,tt,5.661,ps,schematic
duty_i_mismatch,tt sample 2,49.31,%,schematic
duty_i_mismatch,tt sample 1,51.12,%,schematic
"""


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.read_values(str(path))
    assert values["range_high"] == {"tt": [1099.2], "ss": [904.0], "ff": [1307.2]}
    assert values["duty_i_mismatch"] == {"tt": [49.31, 51.12]}


def test_table_lines(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.read_values(str(path))
    status = {"range_high": "met", "lock": "missed", "duty_i_mismatch": "met (stretch)"}
    lines = results_table.table(ROWS, values, status).splitlines()
    assert lines[2] == ("| range_high | ≥ 800 | MHz | 1099 | 904 | 1307 | ring bench | "
                        "extracted ring | met |")
    assert "| 5.661 |  | 7.2 | loop bench, settling run |" in lines[3]
    assert lines[3].endswith("| missed |")
    assert "| 49.31 … 51.12 |  |  | buffer bench, 10 mismatch samples |" in lines[4]
    assert lines[4].endswith("| met (stretch) |")


def test_row_without_figures_reads_not_measured(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.read_values(str(path))
    rows = ROWS + [{"name": "ref_spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"}]
    status = {"range_high": "met", "lock": "missed, pending", "duty_i_mismatch": "met",
              "ref_spur": "missed, pending"}
    lines = results_table.table(rows, values, status).splitlines()
    assert lines[3].endswith("| missed, pending |")
    assert lines[5].endswith("|  |  |  | loop bench, transistor run | "
                             "extracted ring, other blocks schematic | not measured, pending |")


def test_row_missing_from_report_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.read_values(str(path))
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS, values, {"range_high": "met", "lock": "met"})


@pytest.mark.parametrize("numbers, text", [([3.0, 1.0], "1 … 3"), ([1.0, 3.0], "1 … 3"),
                                           ([2.0], "2"), ([], "")])
def test_span_either_order(numbers, text):
    assert results_table.span_text(numbers) == text


def test_bounds():
    assert results_table.bound_text({"min": -4, "max": 4}) == "-4 … 4"
    assert results_table.bound_text({"max": 50}) == "≤ 50"
    assert results_table.bound_text({"min": 800}) == "≥ 800"


def test_unknown_bench_fails():
    with pytest.raises(results_table.TableError):
        results_table.table([{"name": "x", "figure": "nobench.y", "max": 1}], {}, {})


@pytest.mark.parametrize("text", ["row,where,value\nlock,tt,abc\n", "row,where,value\nlock,tt,nan\n",
                                  "lock,tt,5\n", ""])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))


def test_report_status(tmp_path):
    path = tmp_path / "report.json"
    items = [{"name": "lock", "status": "pass"}, {"name": "power", "status": "fail"},
             {"name": "ref_spur", "status": "fail", "pending": "not given"}]
    notes = ["stretch row power_tight, missed on the schematic: 8.575 mW (at most 8) at tt",
             "stretch row det_jitter_tight, met on the schematic: 3.193 ps (at most 5) at ff",
             "stretch row cold_lock_fast, not measured: 3 of 3 runs gave no value",
             "lock_typical: the first closed loop is held at the typical corner"]
    path.write_text(json.dumps({"checks": {"spec": {"items": items, "notes": notes}}}))
    assert results_table.read_status(str(path)) == {
        "lock": "met", "power": "missed", "ref_spur": "missed, pending",
        "power_tight": "missed (stretch)", "det_jitter_tight": "met (stretch)",
        "cold_lock_fast": "not measured (stretch)"}
    path.write_text(json.dumps({"checks": {"spec": {"items": [{"name": "lock", "status": "odd"}]}}}))
    with pytest.raises(results_table.TableError):
        results_table.read_status(str(path))
    path.write_text("{not json")
    with pytest.raises(results_table.TableError):
        results_table.read_status(str(path))
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(results_table.TableError):
        results_table.read_status(str(path))
    with pytest.raises(results_table.TableError):
        results_table.read_status(str(tmp_path / "none.json"))


def test_block_replaced_between_markers():
    text = f"a\n{results_table.BEGIN}\nold\n{results_table.END}\nb\n"
    assert results_table.replace_block(text, "new") == (
        f"a\n{results_table.BEGIN}\nnew\n{results_table.END}\nb\n")
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no markers", "new")
    with pytest.raises(results_table.TableError):
        results_table.replace_block(f"{results_table.END}\n{results_table.BEGIN}", "new")


def test_every_locked_row_has_a_run():
    rows = results_table.read_rows(os.path.join(ROOT, results_table.LIMITS))
    assert len(rows) > 20
    results_table.table(rows, {}, {row["name"]: "met" for row in rows})
