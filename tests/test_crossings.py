"""Tests of benches/crossings.py: reading signoff sim's summary and judging the rows."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

OUTPUT = """\
v2i ss_cold: v2i_n0=290.22..352.56, v2i_slope_min_ua_per_v=64.892, itune_mid_ua=635.79
Not a sign-off. Schematic of bias, v2i; runs in build/crossings/v2i.ss_cold/spec
"""
MAX_ROW = {"name": "cp_off", "figure": "cp.cp_off_na", "max": 20, "unit": "nA"}
MIN_ROW = {"name": "range_high", "figure": "ring.f_high_mhz", "min": 800, "unit": "MHz"}
BOTH_ROW = {"name": "quadrature", "figure": "quad.error_deg", "min": -4, "max": 4, "unit": "deg"}


# Read figures
def test_known_summary():
    figures = crossings.read_sim_output(OUTPUT, "v2i", "ss_cold")
    assert figures == {"v2i_n0": (290.22, 352.56), "v2i_slope_min_ua_per_v": (64.892, 64.892),
                       "itune_mid_ua": (635.79, 635.79)}


def test_range_in_either_order():
    assert crossings.parse_summary("a=5..-1") == {"a": (-1.0, 5.0)}
    assert crossings.parse_summary("a=-1..5") == {"a": (-1.0, 5.0)}


def test_figure_without_value_reads_none():
    assert crossings.parse_summary("a=1, b=none") == {"a": (1.0, 1.0), "b": None}


@pytest.mark.parametrize("text", ["a=1, b=1.2.3", "a=1; b=2", "a=", "a=nan", "", "a=1 and 3 more",
                                  "ngspice: singular matrix; see run.log"])
def test_garbled_summary_fails(text):
    with pytest.raises(crossings.ParseError):
        crossings.parse_summary(text)


def test_missing_summary_fails():
    with pytest.raises(crossings.ParseError):
        crossings.read_sim_output(OUTPUT, "v2i", "ff_hot")
    with pytest.raises(crossings.ParseError):
        crossings.read_sim_output("", "v2i", "ss_cold")


def test_fault_line_fails():
    output = "cp ss_cold: the deck ran no analysis; see build/x/run.log\n"
    with pytest.raises(crossings.ParseError, match="no analysis"):
        crossings.read_sim_output(output, "cp", "ss_cold")


def test_cut_summary_reads_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("ngspice 45\na = 5\nsome text = x\na             =  -1.0e+00\n")
    (tmp_path / "post.log").write_text("b = 2.5e-3\n")
    output = "ring ss_cold: a=-1..5 and 1 more\n"
    figures = crossings.read_sim_output(output, "ring", "ss_cold", str(tmp_path))
    assert figures == {"a": (-1.0, 5.0), "b": (2.5e-3, 2.5e-3)}
    # without a run folder the cut summary is refused
    with pytest.raises(crossings.ParseError):
        crossings.read_sim_output(output, "ring", "ss_cold")


def test_cut_summary_with_logs_lacking_a_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("b = 1\n")
    with pytest.raises(crossings.ParseError, match="lack a"):
        crossings.read_sim_output("ring ss_cold: a=1 and 1 more\n", "ring", "ss_cold",
                                  str(tmp_path))
    with pytest.raises(crossings.ParseError):
        crossings.read_sim_output("ring ss_cold: a=1 and 1 more\n", "ring", "ss_cold",
                                  str(tmp_path / "missing"))


# Judge rows
@pytest.mark.parametrize("values", [(3.0, 25.0), (25.0, 3.0)])
def test_over_max_missed_in_both_orders(values):
    figures = crossings.parse_summary(f"cp_off_na={values[0]}..{values[1]}")
    assert crossings.judge(MAX_ROW, figures["cp_off_na"]) == "missed"


@pytest.mark.parametrize("values", [(790.0, 900.0), (900.0, 790.0)])
def test_under_min_missed_in_both_orders(values):
    figures = crossings.parse_summary(f"f_high_mhz={values[0]}..{values[1]}")
    assert crossings.judge(MIN_ROW, figures["f_high_mhz"]) == "missed"


@pytest.mark.parametrize("text", ["e=-4.5..1", "e=1..-4.5", "e=3..4.5", "e=4.5..3"])
def test_two_sided_row_missed_on_either_side(text):
    assert crossings.judge(BOTH_ROW, crossings.parse_summary(text)["e"]) == "missed"


def test_inside_bounds_met():
    assert crossings.judge(MAX_ROW, (3.0, 20.0)) == "met"
    assert crossings.judge(MIN_ROW, (800.0, 1200.0)) == "met"
    assert crossings.judge(BOTH_ROW, (-4.0, 4.0)) == "met"


def test_missing_figure_fails():
    assert crossings.judge(MAX_ROW, None) == "no figure"


def test_lone_max_met_by_sign_alone_missed():
    assert crossings.judge(MAX_ROW, (-30.0, 5.0)) == "missed"
    assert crossings.judge(MAX_ROW, (-5.0, 5.0)) == "met"
    assert crossings.judge(dict(MAX_ROW, as_printed=True), (-30.0, 5.0)) == "met"


# Write the record
def test_table_lists_failures_and_failed_runs():
    names = [corner["name"] for corner in crossings.CROSSINGS]
    results = {("cp", name): {"figures": {"cp_off_na": (1.0, 2.0)}, "fault": "", "cpu_s": 6.0}
               for name in names}
    results[("cp", names[1])]["figures"] = {"cp_off_na": (1.0, 25.0)}
    results[("cp", names[2])]["figures"] = {"other": (1.0, 1.0)}
    results[("cp", names[3])] = {"figures": None, "fault": "ngspice: no convergence",
                                 "cpu_s": 9.0}
    _, failures = crossings.table_lines(results, [MAX_ROW], ["cp", "ring"])
    found = {(bench, corner, text.split()[0]) for bench, _, _, corner, text in failures}
    assert ("cp", names[0], "met") not in found
    assert ("cp", names[1], "missed") in found
    assert ("cp", names[2], "no") in found
    assert ("cp", names[3], "run") in found
    assert ("ring", names[0], "not") in found


def test_every_bench_run_or_listed():
    _, benches, _, rows = crossings.load_project(ROOT)
    assert set(crossings.RUN) <= set(benches)
    assert set(benches) <= set(crossings.RUN) | set(crossings.NOT_RUN)
    assert all(row["figure"].count(".") == 1 for row in rows)


def test_drawn_ring_runs_extracted():
    config, benches, cells, _ = crossings.load_project(ROOT)
    ring = [entry for entry in cells if entry["name"] == "ring"]
    assert len(ring) == 1 and ring[0]["extracted"].endswith(".spice")
    assert '[[cell]]\nname = "ring"' in crossings.crossings_config(config, benches, cells)


def test_extracted_sentence():
    assert crossings.extracted_text([]) == "Every block ran as its schematic."
    assert crossings.extracted_text(["ring"]).startswith("The drawn cell (`ring`) ran as its extracted netlist")
