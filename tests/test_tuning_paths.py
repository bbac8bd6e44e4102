"""Tests of the model bench's tuning-path figures: the starved sources of the split stage and
the pump's current by lock state."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from tools import netcopy as nc  # noqa: E402

SPLIT = os.path.join(ROOT, "tests", "cases", "ring_split_sources.spice")
PUMP = os.path.join(ROOT, "tests", "cases", "cp_lock_standin.spice")


def test_split_stage_takes_fast_and_slow_sources():
    copy = model.split_sources(nc.read_netlist(SPLIT))
    print({s: [f.describe() for f in copy.sources[s]] for s in "pn"})
    assert copy.nodes == {"p": "xs4_spa", "n": "xs4_sna"}
    assert [(f.name, f.g) for f in copy.sources["p"]] == [("X0", "vbp34"), ("X21", "vbps")]
    assert [(f.name, f.g) for f in copy.sources["n"]] == [("X1", "vbn34"), ("X22", "vbns")]


def test_split_deck_copies_each_source_as_drawn():
    netlist = nc.read_netlist(SPLIT)
    lines = model.split_deck(netlist, 1.8, model.split_sources(netlist), 1, 0.8)
    copies = {ln.split()[0]: ln.split() for ln in lines if ln.startswith("xsplit_")}
    print("\n".join(" ".join(c) for c in copies.values()))

    # Drain on the side's held node, source and bulk on the rail, the netlist's own sizes (X0 is
    # drawn drain on vdd, so its areas swap with the terminals)
    assert copies["xsplit_p0"][1:5] == ["dsplit_p", "vbp34", "vdd", "vdd"]
    assert "mult=12" in copies["xsplit_p0"] and "ad=0.56" in copies["xsplit_p0"]
    assert copies["xsplit_p1"][1:5] == ["dsplit_p", "vbps", "vdd", "vdd"]
    assert "l=1" in copies["xsplit_p1"] and "mult=10" in copies["xsplit_p1"]
    assert copies["xsplit_n0"][1:5] == ["dsplit_n", "vbn34", "vss", "vss"]
    assert copies["xsplit_n1"][1:5] == ["dsplit_n", "vbns", "vss", "vss"]
    assert len(copies) == 4

    # The ring itself on a supply at 0 V; lock high; AC on vctrl
    ring = [ln for ln in lines if ln.startswith("xring ")]
    assert ring and ring[0].split()[1:4] == ["vss", "vss", "vss"]
    assert "vv2i_lock v2i_lock 0 1.8" in lines
    assert "vvctrl vctrl 0 dc 0.80000 ac 1" in lines


def test_split_stage_without_a_source_fails(tmp_path):
    edited = tmp_path / "ring.spice"
    text = open(SPLIT).read()
    for name in ("X0 ", "X21 "):
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(name)) + "\n"
    edited.write_text(text)
    with pytest.raises(nc.NetlistError, match="no starved source"):
        model.split_sources(nc.read_netlist(str(edited)))


def acquisition(tmp_path, text):
    path = tmp_path / "standin.spice"
    path.write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    return model.acquisition_figures([f".include {path}"], str(folder), 1.8, 0.8)


def test_pump_ratio_from_the_deck(tmp_path):
    values, text = acquisition(tmp_path, open(PUMP).read())
    print(text)
    assert values["icp_acq_ratio"] == pytest.approx(0.31, rel=1e-4)
    assert "up 0.3000, dn 0.3200" in text and "no lock port" not in text


def test_pump_without_a_lock_port_runs_one_current(tmp_path):
    text = open(PUMP).read().replace("vctrl lock\n", "vctrl\n").replace(
        "(v(lock) > 0.9 ? 1 : 0.3)", "1").replace("(v(lock) > 0.9 ? 1 : 0.32)", "1")
    values, text = acquisition(tmp_path, text)
    print(text)
    assert values["icp_acq_ratio"] == pytest.approx(1, rel=1e-6)
    assert "no lock port" in text


def test_pump_with_a_port_the_bench_does_not_know_fails(tmp_path):
    text = open(PUMP).read().replace("vctrl lock\n", "vctrl lock trim\n")
    with pytest.raises(RuntimeError, match=r"cp port\(s\) \['trim'\] not wired"):
        acquisition(tmp_path, text)


def test_pump_of_the_wrong_sign_fails(tmp_path):
    text = open(PUMP).read().replace("bup vdd vctrl", "bup vctrl vdd")
    with pytest.raises(ValueError, match="not positive"):
        acquisition(tmp_path, text)
