"""Tests of benches/ring_post.py: band table to range, overlap, gain and lock-point figures."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ring_post  # noqa: E402

VDD = 1.8
V_LO, V_MID, V_HI = 0.4, 0.9, 1.4


def synthetic(f0=1000e6, ratio=0.94, span=(0.85, 1.0, 1.1)):
    """Code c: f = f0 * ratio**c * span[k] at the three window points (a known table)."""
    rows = ["code vctrl_v f_hz"]
    for c in range(16):
        for v, s in zip((V_LO, V_MID, V_HI), span):
            rows.append(f"{c} {v} {f0 * ratio ** c * s:.9g}")
    return rows


def write(tmp_path, rows):
    p = tmp_path / "ring_pts.txt"
    p.write_text("\n".join(rows) + "\n")
    return str(p)


def figs_of(tmp_path, rows):
    figs, _, _ = ring_post.figures(ring_post.read_points(write(tmp_path, rows)), VDD)
    return dict(figs)


def test_known_table(tmp_path):
    d = figs_of(tmp_path, synthetic())
    assert d["f_high_mhz"] == pytest.approx(1100.0, rel=1e-6)
    assert d["f_low_mhz"] == pytest.approx(1000 * 0.94 ** 15 * 0.85, rel=1e-6)
    # every pair alike: (1.1 r - 0.85) / (0.25 r) with r = 0.94
    assert d["overlap_pct"] == pytest.approx(100 * (1.1 * 0.94 - 0.85) / (0.25 * 0.94), rel=1e-6)
    # smallest secant gain: code 15, upper half, 0.1 f15 over 0.5 V
    assert d["kv_end_min_mhz_per_v"] == pytest.approx(1000 * 0.94 ** 15 * 0.1 / 0.5, rel=1e-6)


def test_lock_point(tmp_path):
    d = figs_of(tmp_path, synthetic())
    # 800 MHz: the slowest band with f_mid = 1000 * 0.94^c at or above 800 is c = 3 (830.6), not
    # the nearest (c = 4, 780.9); 800 then lies in the lower half of band 3
    assert d["band_800"] == 3
    f_mid = 1000 * 0.94 ** 3
    kv = f_mid * 0.15 / 0.5
    assert d["kv_800_mhz_per_v"] == pytest.approx(kv, rel=1e-6)
    assert d["vctrl_800_v"] == pytest.approx(V_MID + (800 - f_mid) / kv, rel=1e-6)
    assert d["vctrl_800_v"] < V_MID
    assert d["pos_800_pct"] == pytest.approx(100 * (d["vctrl_800_v"] - V_LO) / 1.0, rel=1e-6)
    # 500 MHz: c = 11 (506.3; c = 12 reads 475.9) lies in the lower half of its band
    assert d["band_500"] == 11
    f_mid = 1000 * 0.94 ** 11
    kv = f_mid * 0.15 / 0.5
    assert d["vctrl_500_v"] == pytest.approx(V_MID + (500 - f_mid) / kv, rel=1e-6)
    assert d["vctrl_500_v"] < V_MID


def test_factor_two_is_caught(tmp_path):
    base = figs_of(tmp_path, synthetic())
    doubled = figs_of(tmp_path, synthetic(f0=2000e6))
    assert doubled["f_high_mhz"] == pytest.approx(2 * base["f_high_mhz"])
    assert doubled["kv_end_min_mhz_per_v"] == pytest.approx(2 * base["kv_end_min_mhz_per_v"])


def test_worst_overlap_either_order(tmp_path):
    """The worst pair is found whether it sits at the fast or the slow end of the codes."""
    for bad in (0, 14):
        rows = ["code vctrl_v f_hz"]
        for c in range(16):
            r = 0.94 ** c * (0.97 if c > bad else 1.0)
            for v, s in zip((V_LO, V_MID, V_HI), (0.85, 1.0, 1.1)):
                rows.append(f"{c} {v} {1e9 * r * s:.9g}")
        d = figs_of(tmp_path, rows)
        r = 0.94 * 0.97
        assert d["overlap_pct"] == pytest.approx(100 * (1.1 * r - 0.85) / (0.25 * r), rel=1e-6)


def test_swapped_band_order_fails(tmp_path):
    """Code 1 faster than code 0 (a swapped bit) is refused."""
    rows = synthetic()
    rows = [rows[0]] + [r.replace("0 ", "X ", 1) if r.startswith("0 ") else r for r in rows[1:]]
    rows = [r.replace("1 ", "0 ", 1) if r.startswith("1 ") else r for r in rows]
    rows = [r.replace("X ", "1 ", 1) if r.startswith("X ") else r for r in rows]
    with pytest.raises(ValueError):
        figs_of(tmp_path, rows)


def test_falling_band_fails(tmp_path):
    """A band whose frequency falls with vctrl (Kv < 0) is refused."""
    with pytest.raises(ValueError):
        figs_of(tmp_path, synthetic(span=(1.1, 1.0, 0.85)))


def test_missing_code_fails(tmp_path):
    rows = [r for r in synthetic() if not r.startswith("7 ")]
    with pytest.raises(ValueError):
        figs_of(tmp_path, rows)


def test_missing_window_point_fails(tmp_path):
    rows = [r for r in synthetic() if not r.startswith("3 1.4")]
    with pytest.raises(ValueError):
        figs_of(tmp_path, rows)


@pytest.mark.parametrize("bad", ["3 0.9 nan", "3 0.9 abc", "3 0.9", "3 0.9 -1e9", "17 0.9 1e9"])
def test_garbled_line_fails(tmp_path, bad):
    rows = synthetic() + [bad]
    with pytest.raises(ValueError):
        ring_post.read_points(write(tmp_path, rows))


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(ValueError):
        ring_post.read_points(str(tmp_path / "none.txt"))
    with pytest.raises(ValueError):
        ring_post.read_points(write(tmp_path, synthetic()[1:]))


def test_script_exits_nonzero_without_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ring_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0


def test_script_prints_figures(tmp_path):
    write(tmp_path, synthetic())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ring_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0
    assert "f_high_mhz = 1100" in r.stdout
    assert "band_800 = 3" in r.stdout
