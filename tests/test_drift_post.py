"""Tests of benches/drift_post.py: vctrl a held band needs after drift, and its margin."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drift_post  # noqa: E402

VDD = {0: 1.89, 1: 1.71}


def table(scale1=0.9, kv_shape=(0.85, 1.0, 1.1)):
    """Code c at ext 0: f = 1 GHz * 0.94^c at vdd/2; ext 1 is scale1 times slower-or-faster.

    Ends at 0.4 V and vdd - 0.4 V are kv_shape[0] and kv_shape[2] times the middle.
    """
    rows = ["ext code vctrl_v f_hz"]
    fm = {}
    for ext in (0, 1):
        s = 1.0 if ext == 0 else scale1
        for c in range(16):
            fm[(ext, c)] = 1e9 * 0.94 ** c * s
            rows.append(f"{ext} {c} {VDD[ext] / 2:.4f} {fm[(ext, c)]:.9g}")
    locks = []
    for ext in (0, 1):
        for tgt in (800, 500):
            c = max([k for k in range(16) if fm[(ext, k)] >= tgt * 1e6] or [0])
            locks.append((ext, tgt, c))
            rows.append(f"lock {ext} {tgt} {c}")
    for ext, tgt, c in locks:
        o = 1 - ext
        for v, k in ((0.4, kv_shape[0]), (VDD[o] - 0.4, kv_shape[2])):
            rows.append(f"{o} {c} {v:.4f} {fm[(o, c)] * k:.9g}")
    return rows, locks, fm


def run(tmp_path, rows):
    p = tmp_path / "drift_pts.txt"
    p.write_text("\n".join(rows) + "\n")
    return drift_post.cases(*drift_post.read(str(p)))


def test_needed_vctrl_known_curve():
    curve = [(0.4, 800e6), (0.9, 900e6), (1.4, 950e6)]
    assert drift_post.needed_vctrl(curve, 850e6) == pytest.approx(0.65)
    assert drift_post.needed_vctrl(curve, 925e6) == pytest.approx(1.15)
    # outside: extrapolated from the end segments
    assert drift_post.needed_vctrl(curve, 700e6) == pytest.approx(-0.1)
    assert drift_post.needed_vctrl(curve, 1000e6) == pytest.approx(1.9)


def test_margin_no_drift_is_positive(tmp_path):
    rows, locks, fm = table(scale1=1.0)
    res = run(tmp_path, rows)
    assert len(res) == 4
    assert min(r[4] for r in res) > 0


def test_margin_matches_hand_value(tmp_path):
    rows, locks, fm = table(scale1=0.9)
    res = run(tmp_path, rows)
    for ext, tgt, code, vneed, margin in res:
        o = 1 - ext
        fmid = fm[(o, code)]
        vdd = VDD[o]
        t = tgt * 1e6
        if t <= fmid:
            v = vdd / 2 + (t - fmid) * (vdd / 2 - 0.4) / (fmid - 0.85 * fmid)
        else:
            v = vdd / 2 + (t - fmid) * (vdd / 2 - 0.4) / (1.1 * fmid - fmid)
        assert vneed == pytest.approx(v, rel=1e-6)
        assert margin == pytest.approx(min(v - 0.4, vdd - 0.4 - v), rel=1e-6)


def test_large_drift_goes_negative_either_way(tmp_path):
    """A 30 % drift is out of reach, slower or faster at the other extreme."""
    for s in (0.7, 1.3):
        rows, _, _ = table(scale1=s)
        res = run(tmp_path, rows)
        assert min(r[4] for r in res) < 0


def test_wrong_choice_fails(tmp_path):
    rows, locks, fm = table()
    rows = [r if not r.startswith("lock 0 800") else f"lock 0 800 {locks[0][2] + 3}" for r in rows]
    with pytest.raises(ValueError):
        run(tmp_path, rows)


def test_falling_curve_fails(tmp_path):
    rows, _, _ = table(kv_shape=(1.1, 1.0, 0.85))
    with pytest.raises(ValueError):
        run(tmp_path, rows)


def test_missing_point_fails(tmp_path):
    rows, locks, _ = table()
    ext, tgt, c = locks[0]
    drop = f"{1 - ext} {c} 0.4000"
    rows = [r for r in rows if not r.startswith(drop)]
    with pytest.raises(ValueError):
        run(tmp_path, rows)


@pytest.mark.parametrize("bad", ["0 3 0.9", "0 3 x 1e9", "lock 0 800", "2 3 0.9 1e9", "0 3 0.9 -5"])
def test_garbled_fails(tmp_path, bad):
    rows, _, _ = table()
    with pytest.raises(ValueError):
        run(tmp_path, rows + [bad])


def test_script_nonzero_without_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drift_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0


def test_script_prints_margin(tmp_path):
    rows, _, _ = table(scale1=1.0)
    (tmp_path / "drift_pts.txt").write_text("\n".join(rows) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drift_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "drift_margin_v = " in r.stdout
