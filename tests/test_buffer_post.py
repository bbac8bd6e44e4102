"""Tests of benches/buffer_post.py on synthetic waveform files with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import buffer_post  # noqa: E402

VDD = 1.8
PER = 1.25e-9
HEADER = ["time", "v(o0p)", "v(o0n)", "v(o90p)", "v(o90n)", "v(clk_i)", "v(clk_q)",
          "i(vddi)", "i(vddq)"]


def clock(t, per, duty, start, tr, tf):
    """Trapezoid clock 0...VDD: in each period from start + k*per a rising ramp of tr, high,
    then from duty*per a falling ramp of tf. Mid-level crossings: start + tr/2 and
    start + duty*per + tf/2."""
    x = np.mod(t - start, per)
    th = duty * per
    v = np.where(x < tr, x / tr,
                 np.where(x < th, 1.0,
                          np.where(x < th + tf, 1.0 - (x - th) / tf, 0.0)))
    return VDD * v


TR_TAP, TF_TAP = 120e-12, 40e-12
# p rises while n falls, both ramps starting together: p - n crosses 0 after tr*tf/(tr + tf)
X_TAP = TR_TAP * TF_TAP / (TR_TAP + TF_TAP)
T_PIN = 50e-12


def write_case(path, n_per=106, duty_i=0.47, duty_q=0.53, d_i=300e-12, d_q=310e-12,
               i_supply=-1e-3, drop=None, nan=False, per=PER):
    """Taps: each end rises slowly (120 ps) and falls fast (40 ps), so each end alone is high
    for (per/2 + 20 ps - 60 ps) at VDD/2 (46.8 % at 1.25 ns), while p - n is high for exactly
    half the period. Pins: duty_i, duty_q at VDD/2; their rising crossings come d_i, d_q
    after the taps' differential rising crossings (Q's tap a quarter period after I's)."""
    t = np.arange(0, n_per * per, 5e-12)
    o0p = clock(t, per, 0.5, 0.0, TR_TAP, TF_TAP)
    o0n = clock(t, per, 0.5, per / 2, TR_TAP, TF_TAP)
    o90p = clock(t, per, 0.5, per / 4, TR_TAP, TF_TAP)
    o90n = clock(t, per, 0.5, per / 4 + per / 2, TR_TAP, TF_TAP)
    clk_i = clock(t, per, duty_i, X_TAP + d_i - T_PIN / 2, T_PIN, T_PIN)
    clk_q = clock(t, per, duty_q, per / 4 + X_TAP + d_q - T_PIN / 2, T_PIN, T_PIN)
    ii = np.full_like(t, i_supply)
    # a reverse spike at the start of every period (charge pushed back into the supply)
    ii[np.mod(t, per) < 25e-12] = -5 * i_supply
    cols = [t, o0p, o0n, o90p, o90n, clk_i, clk_q, ii, ii]
    names = list(HEADER)
    if drop:
        j = names.index(drop)
        del names[j]
        del cols[j]
    data = np.column_stack(cols)
    if nan:
        data[100, 5] = np.nan
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    return path


def skew_expected(duty_i, duty_q, d_i, d_q, per=PER):
    """Mean of rising and falling delays: the falling delay adds (duty - 1/2)*per."""
    return ((d_q + (duty_q - 0.5) * per / 2) - (d_i + (duty_i - 0.5) * per / 2)) * 1e12


def power_expected(i_supply, per=PER):
    # -i for per - 25 ps, +5i for 25 ps
    q = i_supply * (per - 25e-12) - 5 * i_supply * 25e-12
    return VDD * -q / per


def test_equal_duty_delay_skew(tmp_path):
    """With equal pin duties the skew is the plain delay difference, in both orders."""
    f = buffer_post.measure_band(str(write_case(tmp_path / "s1.txt", duty_i=0.5, duty_q=0.5)),
                                 VDD)
    assert f["delay_skew_ps"] == pytest.approx(10.0, abs=0.3)
    f = buffer_post.measure_band(str(write_case(tmp_path / "s2.txt", duty_i=0.5, duty_q=0.5,
                                                d_i=310e-12, d_q=300e-12)), VDD)
    assert f["delay_skew_ps"] == pytest.approx(-10.0, abs=0.3)


def test_known_duty_delay_power(tmp_path):
    p = write_case(tmp_path / "a.txt")
    f = buffer_post.measure_band(str(p), VDD)
    assert f["duty_i_pct"] == pytest.approx(47.0, abs=0.05)
    assert f["duty_q_pct"] == pytest.approx(53.0, abs=0.05)
    assert f["tap_duty_i_pct"] == pytest.approx(50.0, abs=0.05)
    assert f["tap_duty_q_pct"] == pytest.approx(50.0, abs=0.05)
    assert f["tap_se_duty_i_pct"] == pytest.approx(100 * (PER / 2 - 40e-12) / PER, abs=0.05)
    assert f["delay_skew_ps"] == pytest.approx(skew_expected(0.47, 0.53, 300e-12, 310e-12),
                                               abs=0.3)
    assert f["power_i_mw"] == pytest.approx(power_expected(-1e-3) * 1e3, rel=5e-3)
    assert f["power_q_mw"] == pytest.approx(f["power_i_mw"], rel=1e-9)


def test_both_orders(tmp_path):
    """I and Q swapped in value: each figure follows its own pin (no crossed wires)."""
    p = write_case(tmp_path / "b.txt", duty_i=0.53, duty_q=0.47, d_i=310e-12, d_q=300e-12)
    f = buffer_post.measure_band(str(p), VDD)
    assert f["duty_i_pct"] == pytest.approx(53.0, abs=0.05)
    assert f["duty_q_pct"] == pytest.approx(47.0, abs=0.05)
    assert f["delay_skew_ps"] == pytest.approx(skew_expected(0.53, 0.47, 310e-12, 300e-12),
                                               abs=0.3)


def test_power_scales(tmp_path):
    """Twice the current reads twice the power (a factor of 2 would show)."""
    f1 = buffer_post.measure_band(str(write_case(tmp_path / "c1.txt", i_supply=-1e-3)), VDD)
    f2 = buffer_post.measure_band(str(write_case(tmp_path / "c2.txt", i_supply=-2e-3)), VDD)
    assert f2["power_i_mw"] == pytest.approx(2 * f1["power_i_mw"], rel=1e-6)
    # 1 mA drawn for 1.225 ns, 5 mA pushed back for 25 ps: 1.8 V x 1.1 mA x ns / 1.25 ns
    assert f1["power_i_mw"] == pytest.approx(1.8 * (1.225 - 0.125) / 1.25, rel=5e-3)


def test_current_not_drawn_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer_post.measure_band(str(write_case(tmp_path / "d.txt", i_supply=1e-3)), VDD)


def test_too_few_cycles_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer_post.measure_band(str(write_case(tmp_path / "e.txt", n_per=36)), VDD)


def test_band_switch_in_window_fails(tmp_path):
    """A record whose last 40 cycles still hold the search's faster band is refused."""
    p = write_case(tmp_path / "h.txt")
    data = np.loadtxt(p, skiprows=1)
    t = data[:, 0]
    fast = t < 70 * PER
    data[fast, 5] = clock(t[fast], 0.9 * PER, 0.47, X_TAP + 300e-12 - T_PIN / 2, T_PIN, T_PIN)
    with open(p, "w") as f:
        f.write(" ".join(HEADER) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    with pytest.raises(ValueError, match="steps"):
        buffer_post.measure_band(str(p), VDD)


def test_slow_drift_in_window_passes(tmp_path):
    """A period that drifts by 3 % over the window (no step) is still one band."""
    p = write_case(tmp_path / "k.txt", n_per=106)
    data = np.loadtxt(p, skiprows=1)
    t = data[:, 0]
    # warp time so that the period shrinks smoothly by 3 % over the record
    warp = t * (1 + 0.015 * t / t[-1])
    for col in range(1, 7):
        data[:, col] = np.interp(warp, t, data[:, col])
    with open(p, "w") as f:
        f.write(" ".join(HEADER) + "\n")
        np.savetxt(f, data[warp <= t[-1]], fmt="%.9e")
    f = buffer_post.measure_band(str(p), VDD)
    assert f["duty_i_pct"] == pytest.approx(47.0, abs=0.2)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer_post.measure_band(str(write_case(tmp_path / "f.txt", drop="v(clk_q)")), VDD)


def test_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer_post.measure_band(str(write_case(tmp_path / "g.txt", nan=True)), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer_post.measure_band(str(tmp_path / "none.txt"), VDD)


def test_main_prints_and_fails(tmp_path):
    write_case(tmp_path / "buffer_800.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    script = os.path.join(ROOT, "benches", "buffer_post.py")
    # 500 MHz file missing: non-zero exit
    r = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert r.returncode != 0
    write_case(tmp_path / "buffer_500.txt", per=2e-9, duty_i=0.52, duty_q=0.48)
    r = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = [ln.split(" = ") for ln in r.stdout.strip().splitlines()]
    names = [n for n, _ in lines]
    vals = [float(v) for _, v in lines]
    assert names.count("duty_i_pct") == 2 and names.count("duty_q_pct") == 2
    di = [v for n, v in zip(names, vals) if n == "duty_i_pct"]
    dq = [v for n, v in zip(names, vals) if n == "duty_q_pct"]
    assert di == pytest.approx([47.0, 52.0], abs=0.05)   # 800 first, then 500
    assert dq == pytest.approx([53.0, 48.0], abs=0.05)
    assert names.count("power_i_mw") == 1
