import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_parallel  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "ring_fingers.spice")


def _devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


def test_fingers_merge_with_their_sums():
    text, before, after = merge_parallel.merge(open(CASE).read())
    assert (before, after) == (7, 4)
    devs = _devices(text)
    n = [d for d in devs if "sky130_fd_pr__nfet_01v8" in d]
    assert len(n) == 1
    d, g, s, b = n[0][1:5]
    assert (d, g, s, b) == ("a", "g", "vss", "vss")
    p = dict(t.split("=") for t in n[0][6:])
    assert p["m"] == "3" and p["mult"] == "3"
    # areas of the flipped finger follow its drain: 3 x 0.29 on a, 3 x 0.145 on vss
    assert float(p["ad"]) * 3 == pytest.approx(0.87)
    assert float(p["as"]) * 3 == pytest.approx(0.435)
    assert float(p["pd"]) * 3 == pytest.approx(7.74)


def test_mim_units_merge_by_bottom_plate():
    text, _, _ = merge_parallel.merge(open(CASE).read())
    mims = [d for d in _devices(text) if "sky130_fd_pr__cap_mim_m3_1" in d]
    by_bottom = {d[2]: dict(t.split("=") for t in d[4:]) for d in mims}
    assert by_bottom["n1"]["m"] == "2" and by_bottom["n1"]["mf"] == "2"
    assert by_bottom["n2"]["m"] == "1"


def test_single_device_and_wires_kept():
    text, _, _ = merge_parallel.merge(open(CASE).read())
    p = [d for d in _devices(text) if "sky130_fd_pr__pfet_01v8" in d]
    assert len(p) == 1 and "m=1" in p[0]
    assert "Cw0 a b 1.5e-15" in text
    assert ".ends cellx" in text


def test_unknown_model_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(".subckt c a b\nX0 a b some_other_device w=1\n.ends c\n")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w1 l=0.15\n.ends c\n")


def test_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge_parallel.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")])


def test_already_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(".subckt c a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n"
                             ".ends c\n")
