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
LEVELS = (0.4, 0.65, 0.9, 1.15, 1.4)


def synthetic(f0=1000e6, ratio=0.94, span=(0.85, 0.925, 1.0, 1.05, 1.1)):
    """Code c: f = f0 * ratio**c * span[k] at the five window points (a known table)."""
    rows = ["code vctrl_v f_hz"]
    for c in range(16):
        for v, s in zip(LEVELS, span):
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
    # upper half 0.1 against lower half 0.15 in every band
    assert d["kv_half_ratio_min"] == pytest.approx(0.1 / 0.15, rel=1e-6)


def test_lock_point(tmp_path):
    d = figs_of(tmp_path, synthetic())
    # 800 MHz: the slowest band with f_mid = 1000 * 0.94^c at or above 800 is c = 3 (830.6), not
    # the nearest (c = 4, 780.9); 800 then lies between 0.65 V (768.3) and 0.9 V in band 3
    assert d["band_800"] == 3
    f_mid = 1000 * 0.94 ** 3
    kv = f_mid * 0.075 / 0.25
    assert d["kv_800_mhz_per_v"] == pytest.approx(kv, rel=1e-6)
    assert d["vctrl_800_v"] == pytest.approx(V_MID + (800 - f_mid) / kv, rel=1e-6)
    assert 0.65 < d["vctrl_800_v"] < V_MID
    assert d["pos_800_pct"] == pytest.approx(100 * (d["vctrl_800_v"] - V_LO) / 1.0, rel=1e-6)
    assert d["kv_per_f_800"] == pytest.approx(kv / 800, rel=1e-6)
    # 500 MHz: c = 11 (506.3; c = 12 reads 475.9), between 0.65 V (468.3) and 0.9 V
    assert d["band_500"] == 11
    f_mid = 1000 * 0.94 ** 11
    kv = f_mid * 0.075 / 0.25
    assert d["vctrl_500_v"] == pytest.approx(V_MID + (500 - f_mid) / kv, rel=1e-6)
    # 700 MHz: c = 5 (733.9), 0.925 * 733.9 = 678.9, so again the second quarter
    assert d["band_700"] == 5
    spread = max(d[f"kv_per_f_{t}"] for t in (800, 700, 600, 500)) / \
        min(d[f"kv_per_f_{t}"] for t in (800, 700, 600, 500))
    assert d["kv_per_f_spread"] == pytest.approx(spread, rel=1e-9)
    assert d["kv_per_f_spread"] >= 1.0


def test_lock_point_upper_segment(tmp_path):
    """A target above band 0's vdd/2 point is found in its upper quarters."""
    d = figs_of(tmp_path, synthetic(f0=700e6, ratio=0.7, span=(0.5, 0.7, 1.0, 1.3, 1.5)))
    # 800 MHz lies between 0.9 V (700) and 1.15 V (910) of band 0
    assert d["band_800"] == 0
    assert d["kv_800_mhz_per_v"] == pytest.approx(210 / 0.25, rel=1e-6)
    assert d["vctrl_800_v"] == pytest.approx(V_MID + 100 / 840, rel=1e-6)
    assert d["kv_half_ratio_min"] == pytest.approx(1.0, rel=1e-6)


def test_factor_two_is_caught(tmp_path):
    base = figs_of(tmp_path, synthetic())
    doubled = figs_of(tmp_path, synthetic(f0=2000e6))
    assert doubled["f_high_mhz"] == pytest.approx(2 * base["f_high_mhz"])
    assert doubled["kv_end_min_mhz_per_v"] == pytest.approx(2 * base["kv_end_min_mhz_per_v"])
    assert doubled["kv_half_ratio_min"] == pytest.approx(base["kv_half_ratio_min"])


def _rows_with_bad_band(bad, bad_span, good_span=(0.85, 0.925, 1.0, 1.05, 1.1), scale=1.0):
    rows = ["code vctrl_v f_hz"]
    for c in range(16):
        r = 0.94 ** c * (scale if c > bad else 1.0)
        sp = bad_span if c == bad else good_span
        for v, s in zip(LEVELS, sp):
            rows.append(f"{c} {v} {1e9 * r * s:.9g}")
    return rows


def test_worst_overlap_either_order(tmp_path):
    """The worst pair is found whether it sits at the fast or the slow end of the codes."""
    for bad in (0, 14):
        d = figs_of(tmp_path, _rows_with_bad_band(bad, (0.85, 0.925, 1.0, 1.05, 1.1), scale=0.97))
        r = 0.94 * 0.97
        assert d["overlap_pct"] == pytest.approx(100 * (1.1 * r - 0.85) / (0.25 * r), rel=1e-6)


def test_worst_half_ratio_either_order(tmp_path):
    """A flat-topped band is the worst ratio whether it is code 0 or code 15."""
    flat = (0.85, 0.97, 1.05, 1.07, 1.1)
    for bad in (0, 15):
        d = figs_of(tmp_path, _rows_with_bad_band(bad, flat))
        assert d["kv_half_ratio_min"] == pytest.approx(0.05 / 0.2, rel=1e-6)


def test_too_few_points_fails(tmp_path):
    """The three points of the old bench no longer make a table."""
    rows = [r for r in synthetic() if r.split()[1:2] not in (["0.65"], ["1.15"])]
    with pytest.raises(ValueError):
        figs_of(tmp_path, rows)


def test_dip_inside_the_window_fails(tmp_path):
    """A band that falls between two inner points is refused, though its ends rise."""
    with pytest.raises(ValueError):
        figs_of(tmp_path, synthetic(span=(0.85, 1.02, 1.0, 1.05, 1.1)))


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
        figs_of(tmp_path, synthetic(span=(1.1, 1.05, 1.0, 0.925, 0.85)))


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
