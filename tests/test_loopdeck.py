"""Short tests of the loop bench's own measurement steps (benches/loopdeck.py)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402


def test_invert_curve_known_answer():
    vs = [0.4, 0.65, 0.9, 1.15, 1.4]
    fs = [600e6, 700e6, 800e6, 850e6, 860e6]
    assert ld.invert_curve(vs, fs, 750e6) == pytest.approx(0.775)
    assert ld.invert_curve(vs, fs, 825e6) == pytest.approx(1.025)


def test_invert_curve_outside_raises():
    with pytest.raises(RuntimeError):
        ld.invert_curve([0.4, 1.4], [600e6, 700e6], 800e6)


def test_steps_hold_and_switch():
    s = ld._steps([0.4, 0.9], 10e-9)
    assert s == "pwl(0 0.4 1e-08 0.4 1.005e-08 0.9)"


def test_reference_clearing_pulse_before_first_edge():
    lines = ld.reference(1.8, 30e-9)
    assert "2.5e-08" in lines[0] and "3e-08" in lines[1]
    assert ld.reference(1.8, None)[0] == "vrefs refs 0 0"


def _fb_file(tmp_path, edges, t_end=40e-9):
    t = np.linspace(0, t_end, 40001)
    v = np.zeros_like(t)
    for e in edges:                       # 2 ns high pulses rising at each edge
        v[(t >= e) & (t < e + 2e-9)] = 1.8
    p = tmp_path / "prerun.txt"
    with open(p, "w") as f:
        f.write(" time v(fb)\n")
        for a, b in zip(t, v):
            f.write(f" {a:.9e} {b:.6e}\n")
    return tmp_path


def test_place_reference_leads_first_edge_after(tmp_path):
    folder = _fb_file(tmp_path, [5e-9, 15e-9, 25e-9, 35e-9])
    t_ref, cp_on = ld.place_reference(str(folder), meas, 1.8, 50e-12, 24e-9)
    assert t_ref == pytest.approx(25e-9 - 50e-12, abs=2e-12)
    assert cp_on == pytest.approx(t_ref - 2e-9)


def test_place_reference_needs_two_edges_before_clearing_pulse(tmp_path):
    folder = _fb_file(tmp_path, [15e-9, 25e-9])
    with pytest.raises(RuntimeError):
        ld.place_reference(str(folder), meas, 1.8, 50e-12, 16e-9)


def test_place_reference_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ld.place_reference(str(tmp_path), meas, 1.8, 50e-12, 24e-9)
