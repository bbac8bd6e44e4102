"""Tests of benches/quad_post.py: quadrature error and the share of a load's shift removed."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import quad_post  # noqa: E402

F = 800e6
T = 1 / F


def clock(t, delay, duty=0.5, lo=-1.0, hi=1.0, edge=20e-12):
    """Trapezoid clock of period T, rising at delay (+ k T), high for duty * T."""
    ph = ((t - delay) % T) / T
    up = np.clip(ph * T / edge, 0, 1)
    down = np.clip((ph - duty) * T / edge, 0, 1)
    return lo + (hi - lo) * (up - down)


def grid(t_end=80e-9, step=2e-12):
    return np.arange(0, t_end, step)


def test_known_lag_gives_error():
    t = grid()
    i = clock(t, 0.1e-9)
    q = clock(t, 0.1e-9 + T * 93 / 360)
    assert quad_post.quad_error_deg(t, i, q) == pytest.approx(3.0, abs=0.05)


def test_q_leading_quadrature_is_negative():
    t = grid()
    i = clock(t, 0.1e-9)
    q = clock(t, 0.1e-9 + T * 84 / 360)
    assert quad_post.quad_error_deg(t, i, q) == pytest.approx(-6.0, abs=0.05)


def test_swapped_taps_are_not_quadrature():
    # Q and I swapped: I lags Q by 93, so "Q lags I" by 267 -> error 177, far from 0
    t = grid()
    i = clock(t, 0.1e-9)
    q = clock(t, 0.1e-9 + T * 93 / 360)
    assert abs(quad_post.quad_error_deg(t, q, i)) > 170


def test_duty_error_cancels_between_edges():
    # both taps 45 % duty: rising lags 90 + 2, falling 90 + 2 as well; unequal duties move the
    # falling lag only, and the mean takes half of that
    t = grid()
    i = clock(t, 0.1e-9, duty=0.45)
    q = clock(t, 0.1e-9 + T * 92 / 360, duty=0.45)
    assert quad_post.quad_error_deg(t, i, q) == pytest.approx(2.0, abs=0.05)
    q2 = clock(t, 0.1e-9 + T * 92 / 360, duty=0.55)
    # falling lag = 92 + 36 = 128: mean (92 + 128) / 2 - 90 = 20
    assert quad_post.quad_error_deg(t, i, q2) == pytest.approx(20.0, abs=0.1)


def test_single_ended_pins_at_mid_supply():
    t = grid()
    i = clock(t, 0.1e-9, lo=0.0, hi=1.8)
    q = clock(t, 0.1e-9 + T * 88.5 / 360, lo=0.0, hi=1.8)
    assert quad_post.quad_error_deg(t, i, q, level=0.9) == pytest.approx(-1.5, abs=0.05)


def test_window_with_no_edges_fails():
    t = grid()
    i = clock(t, 0.1e-9)
    q = clock(t, 0.1e-9 + T / 4)
    with pytest.raises(ValueError):
        quad_post.quad_error_deg(t, i, q, 0.0, 79.0e-9, 79.5e-9)


def test_removed_share_and_sign():
    assert quad_post.removed_pct((1.0, 0.2), (6.0, 1.2))[0] == pytest.approx(80.0)
    # dead loop: the shift stays
    assert quad_post.removed_pct((1.0, 0.2), (6.0, 5.2))[0] == pytest.approx(0.0)
    # reversed loop: the shift grows
    assert quad_post.removed_pct((1.0, 0.2), (6.0, 9.2))[0] == pytest.approx(-80.0)
    # a load on the other half shifts the other way; the share is still positive
    assert quad_post.removed_pct((1.0, 0.2), (-4.0, -0.3))[0] == pytest.approx(90.0)


def test_too_small_shift_fails():
    with pytest.raises(ValueError):
        quad_post.removed_pct((1.0, 0.2), (1.2, 0.2))


def test_worst_of_two_in_both_orders():
    base = (0.0, 0.0)
    good = (5.0, 0.5)      # 90 %
    poor = (-5.0, -2.0)    # 60 %
    assert quad_post.trim_figures(base, good, poor)[4] == pytest.approx(60.0)
    assert quad_post.trim_figures(base, poor, good)[4] == pytest.approx(60.0)


TQ = 50e-9         # quad_en rises here in the synthetic runs
RUN_END = 660e-9   # 610 ns of correction


def write_run(path, t, i, q, vdd=1.8, tq=TQ, quad_en=True):
    names = ["time", "o0d", "o90d", "v(clk_i)", "v(clk_q)"]
    cols = [t, i, q, (i + 1) / 2 * vdd, (q + 1) / 2 * vdd]
    if quad_en:
        names.append("v(quad_en)")
        cols.append(np.where(t > tq, vdd, 0.0))
    np.savetxt(path, np.column_stack(cols), fmt="%.9e", header=" ".join(names), comments="")


def run_post(run_dir, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "quad_post.py")],
                          env=env, capture_output=True, text=True)


def figures(stdout, name):
    return [float(ln.split("=")[1]) for ln in stdout.splitlines() if ln.startswith(name + " =")]


def two_phase_q(t, lag_off, lag_on, tq=TQ):
    """Q lagging I by lag_off degrees before tq and by lag_on after it."""
    return np.where(t < tq, clock(t, 0.1e-9 + T * lag_off / 360),
                    clock(t, 0.1e-9 + T * lag_on / 360))


def test_correction_start_found():
    t = grid(t_end=100e-9, step=10e-12)
    en = np.where(t > 40e-9, 1.8, 0.0)
    assert quad_post.correction_start(t, en, 1.8) == pytest.approx(40e-9, abs=20e-12)


def test_correction_start_takes_the_last_rise():
    # first band: on at 40 ns, reset at 300 ns; second band: on again at 320 ns
    t = grid(t_end=400e-9, step=10e-12)
    en = np.where(((t > 40e-9) & (t < 300e-9)) | (t > 320e-9), 1.8, 0.0)
    assert quad_post.correction_start(t, en, 1.8) == pytest.approx(320e-9, abs=20e-12)


def test_correction_start_needs_the_off_window_low():
    # reset only 10 ns before the last rise: the 15 ns off window is not clean
    t = grid(t_end=400e-9, step=10e-12)
    en = np.where(((t > 40e-9) & (t < 310e-9)) | (t > 320e-9), 1.8, 0.0)
    with pytest.raises(ValueError):
        quad_post.correction_start(t, en, 1.8)


def test_correction_start_needs_one_rise_from_low():
    t = grid(t_end=100e-9, step=10e-12)
    with pytest.raises(ValueError):
        quad_post.correction_start(t, np.zeros_like(t), 1.8)
    with pytest.raises(ValueError):
        quad_post.correction_start(t, np.full_like(t, 1.8), 1.8)
    pulse = np.where((t > 40e-9) & (t < 60e-9), 1.8, 0.0)
    with pytest.raises(ValueError):
        quad_post.correction_start(t, pulse, 1.8)


def test_main_prints_each_band(tmp_path):
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    write_run(tmp_path / "quad_800.txt", t, i, two_phase_q(t, 93, 91))
    write_run(tmp_path / "quad_500.txt", t, i, two_phase_q(t, 85, 88))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout, "error_off_deg") == pytest.approx([3.0, -5.0], abs=0.05)
    assert figures(r.stdout, "error_deg") == pytest.approx([1.0, -2.0], abs=0.05)
    assert figures(r.stdout, "pin_error_deg") == pytest.approx([1.0, -2.0], abs=0.05)


def test_main_missing_band_fails(tmp_path):
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    write_run(tmp_path / "quad_800.txt", t, i, clock(t, 0.1e-9 + T / 4))
    r = run_post(tmp_path)
    assert r.returncode != 0


def test_main_without_quad_en_fails(tmp_path):
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    for band in ("800", "500"):
        write_run(tmp_path / f"quad_{band}.txt", t, i, clock(t, 0.1e-9 + T / 4), quad_en=False)
    assert run_post(tmp_path).returncode != 0


def test_main_short_correction_fails(tmp_path):
    # the 800 MHz run ends 300 ns after quad_en rises, short of its 450: no figure
    t = grid(t_end=TQ + 300e-9, step=10e-12)
    i = clock(t, 0.1e-9)
    for band in ("800", "500"):
        write_run(tmp_path / f"quad_{band}.txt", t, i, clock(t, 0.1e-9 + T / 4))
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "quad_800.txt: run ends" in r.stderr


@pytest.mark.parametrize("on_ns, ok", [(250, False), (305, True)])
def test_main_500_band_needs_300_ns(tmp_path, on_ns, ok):
    # the 500 MHz run needs 300 ns of correction, the 800 MHz run its full 450
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    write_run(tmp_path / "quad_800.txt", t, i, clock(t, 0.1e-9 + T / 4))
    t5 = grid(t_end=TQ + on_ns * 1e-9, step=10e-12)
    write_run(tmp_path / "quad_500.txt", t5, clock(t5, 0.1e-9), clock(t5, 0.1e-9 + T / 4))
    r = run_post(tmp_path)
    assert (r.returncode == 0) == ok, r.stderr


def test_main_garbled_file_fails(tmp_path):
    (tmp_path / "quad_800.txt").write_text("time o0d\n1e-9 nan\n2e-9 0.1\n")
    (tmp_path / "quad_500.txt").write_text("garbage\n")
    assert run_post(tmp_path).returncode != 0


def test_main_no_files_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_main_trim_figures(tmp_path):
    # base off 90.5 / on 90.1; l12 shifts +1.0 off and +0.1 on (90 % removed); l34 shifts
    # -1.0 off and -0.2 on (80 % removed)
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    write_run(tmp_path / "trim_base.txt", t, i, two_phase_q(t, 90.5, 90.1))
    write_run(tmp_path / "trim_l12.txt", t, i, two_phase_q(t, 91.5, 90.2))
    write_run(tmp_path / "trim_l34.txt", t, i, two_phase_q(t, 89.5, 89.9))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout, "shift12_off_deg") == pytest.approx([1.0], abs=0.02)
    assert figures(r.stdout, "shift34_neg_off_deg") == pytest.approx([1.0], abs=0.02)
    assert figures(r.stdout, "trim_removed_pct") == pytest.approx([80.0], abs=2.0)


def test_main_small_shift_gives_no_share(tmp_path):
    # l12 shifts by only 0.3 degree: the shifts are printed, the share is not
    t = grid(t_end=RUN_END, step=10e-12)
    i = clock(t, 0.1e-9)
    write_run(tmp_path / "trim_base.txt", t, i, two_phase_q(t, 90.5, 90.1))
    write_run(tmp_path / "trim_l12.txt", t, i, two_phase_q(t, 90.8, 90.1))
    write_run(tmp_path / "trim_l34.txt", t, i, two_phase_q(t, 89.5, 89.9))
    r = run_post(tmp_path)
    assert figures(r.stdout, "shift12_off_deg") == pytest.approx([0.3], abs=0.02)
    assert figures(r.stdout, "shift34_neg_off_deg") == pytest.approx([1.0], abs=0.02)
    assert figures(r.stdout, "trim_removed_pct") == []
    assert "no trim_removed_pct" in r.stderr
