"""Tests of tools/blockfit.py: the model bench's fits and measurements."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import blockfit as bf  # noqa: E402


def sine(f, t_end=20e-9, n=20001, delay=0.0):
    t = np.linspace(0, t_end, n)
    return t, np.sin(2 * math.pi * f * (t - delay))


# ---------------------------------------------------------------- frequency and lag

def test_whole_cycle_frequency_known():
    t, d = sine(1.23e9)
    assert bf.whole_cycle_frequency(t, d, 2e-9, 9e-9) == pytest.approx(1.23e9, rel=1e-4)


def test_whole_cycle_frequency_needs_a_cycle():
    t, d = sine(1e9)
    with pytest.raises(ValueError):
        bf.whole_cycle_frequency(t, d, 2.1e-9, 2.9e-9)


def test_step_lag_known():
    t = np.arange(0.3e-9, 40e-9, 1.25e-9)
    f = np.where(t < 5e-9, 800e6, 806e6 - 6e6 * np.exp(-(t - 5e-9) / 2e-9))
    assert bf.step_lag(t, f, 5e-9, 30e-9) == pytest.approx(2e-9, rel=0.03)
    # a falling step gives the same lag; a 1 ns delay ahead of it adds 1 ns
    assert bf.step_lag(t, 1.6e9 - f, 5e-9, 30e-9) == pytest.approx(2e-9, rel=0.03)
    g = np.where(t < 6e-9, 800e6, 806e6 - 6e6 * np.exp(-(t - 6e-9) / 2e-9))
    assert bf.step_lag(t, g, 5e-9, 30e-9) == pytest.approx(3e-9, rel=0.03)


def test_step_lag_without_step_fails():
    t = np.arange(0, 30e-9, 1.25e-9)
    with pytest.raises(ValueError):
        bf.step_lag(t, np.full_like(t, 800e6), 5e-9, 25e-9)
    with pytest.raises(ValueError):
        bf.step_lag(t, np.full(t.size - 1, 800e6), 5e-9, 25e-9)


def test_cycle_frequencies():
    tm, f = bf.cycle_frequencies(*sine(500e6))
    assert np.allclose(f, 500e6, rtol=1e-4)
    assert np.all(np.diff(tm) > 0)


# ---------------------------------------------------------------- waveform figures

def test_integrate_known():
    t = np.linspace(0, 1e-9, 101)
    assert bf.integrate(t, np.full_like(t, 2e-3), 0.25e-9, 0.75e-9) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        bf.integrate(t, np.full_like(t, 2e-3), 0.5e-9, 2e-9)


def test_edge_delay_and_sign():
    t, clock = sine(1e9)
    out = np.where(np.sin(2 * math.pi * 1e9 * (t - 0.3e-9)) > 0, 1.8, 0.0)
    assert bf.edge_delay(t, clock, out, 0.9, 2e-9, 18e-9) == pytest.approx(0.3e-9, abs=2e-12)
    # the output ahead by 0.3 ns reads 0.7 ns after the clock edge before it
    early = np.where(np.sin(2 * math.pi * 1e9 * (t + 0.3e-9)) > 0, 1.8, 0.0)
    assert bf.edge_delay(t, clock, early, 0.9, 2e-9, 18e-9) == pytest.approx(0.7e-9, abs=2e-12)


def test_slew_known_by_edge():
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.3e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert bf.slew(t, v, 0.9, 0, 4e-9, "rise") == pytest.approx(1.8 / 0.1e-9, rel=1e-3)
    assert bf.slew(t, v, 0.9, 0, 4e-9, "fall") == pytest.approx(1.8 / 0.3e-9, rel=1e-3)


def test_cycle_points_phases():
    t, d = sine(1e9)
    pts = bf.cycle_points(t, d, {"v": d}, 2e-9, 6e-9, 8)
    assert [p["x"] for p in pts] == [k / 8 for k in range(8)]
    assert pts[2]["v"] == pytest.approx(1.0, abs=1e-3)
    assert pts[6]["v"] == pytest.approx(-1.0, abs=1e-3)


def test_start_time_known():
    t = np.linspace(0, 30e-9, 30001)
    amp = np.where(t < 5e-9, 0.0, np.minimum(1.0, (t - 5e-9) / 4e-9))
    d = amp * np.sin(2 * math.pi * 1e9 * t)
    start = bf.start_time(t, d, 4e-9, 20e-9, 30e-9)
    # the first cycle reaching 0.9 of the swing starts between 8.6 and 9.6 ns
    assert 4.6e-9 <= start <= 5.6e-9


# ---------------------------------------------------------------- impulse sensitivity

def kicked_ring(h_of_x, q, f=1e9, kicks=None, t_end=None):
    """A sine whose phase moves by h(x) q (advance positive) over 40 ps from each kick, x the
    phase at the kick's centre."""
    period = 1 / f
    if kicks is None:
        kicks = [5e-9 + k * (3 + 1 / 20) * period for k in range(20)]
    if t_end is None:
        t_end = kicks[-1] + 3 * period
    t = np.arange(0, t_end, period / 400)
    phase = 2 * math.pi * f * t
    shift = 0.0
    for tk in kicks:
        x = (f * (tk + 20e-12) + shift / (2 * math.pi)) % 1.0
        phase = phase + np.clip((t - tk) / 40e-12, 0.0, 1.0) * h_of_x(x) * q
        shift += h_of_x(x) * q
    return t, np.sin(phase), kicks, t_end


def test_isf_known_shape_and_sign():
    def h_of_x(x):
        return 1e12 * (math.cos(2 * math.pi * x) + 0.2)

    t, d, kicks, t_end = kicked_ring(h_of_x, 4e-15)
    isf = bf.isf_from_kicks(t, d, d, kicks, 4e-15, 20e-12, t_end)
    want = np.array([h_of_x(x) for x in isf["isf_x"]])
    assert np.allclose(isf["isf_h"], want, atol=0.02e12)
    # Gamma_dc / Gamma_rms of 0.2 + cos: 0.2 / sqrt(0.04 + 0.5)
    assert isf["gamma_dc"] / isf["gamma_rms"] == pytest.approx(0.2 / math.sqrt(0.54), rel=0.05)
    assert isf["gamma_dc"] > 0


def test_isf_needs_kicks():
    t, d, kicks, t_end = kicked_ring(lambda x: 1e12, 4e-15)
    with pytest.raises(ValueError):
        bf.isf_from_kicks(t, d, d, kicks[:3], 4e-15, 0.0, t_end)


# ---------------------------------------------------------------- noise

def test_white_flicker_known():
    f = np.logspace(3, 9, 61)
    white, flicker = bf.white_flicker(f, 1e-22 + 1e-16 / f)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    # a white spectrum with a ripple keeps a zero flicker part, never a negative one
    white, flicker = bf.white_flicker(f, 1e-22 * (1 + 0.01 * np.sin(np.log(f))) + 0 / f)
    assert flicker >= 0 and white == pytest.approx(1e-22, rel=0.02)
    with pytest.raises(ValueError):
        bf.white_flicker(f, -(1e-22 + 1e-16 / f))
    with pytest.raises(ValueError):
        bf.white_flicker(f[:-1], 1e-22 + 1e-16 / f)


def test_phase_noise_coefficients_known():
    h = np.full(8, 2e12)
    white = np.full((2, 8), 1e-22)
    flicker = np.full((2, 8), 1e-16)
    a, b = bf.phase_noise_coefficients(h, white, flicker, nodes=8)
    assert a == pytest.approx(8 * 4e24 * 2e-22 / (4 * math.pi ** 2))
    assert b == pytest.approx(8 * 2 * 4e24 * 1e-16 / (4 * math.pi ** 2))


def test_phase_noise_flicker_follows_the_mean():
    # an ISF of zero mean upconverts no flicker
    h = 2e12 * np.cos(2 * math.pi * np.arange(8) / 8)
    a, b = bf.phase_noise_coefficients(h, np.full((1, 8), 1e-22), np.full((1, 8), 1e-16), 8)
    assert b == pytest.approx(0.0, abs=1e-12 * a)
    assert a > 0
    with pytest.raises(ValueError):
        bf.phase_noise_coefficients(h, np.full((1, 7), 1e-22), np.full((1, 7), 1e-16), 8)


# ---------------------------------------------------------------- filter, PFD, preset

def test_rc_filter_known():
    r, c1, c2 = 8e3, 25e-12, 0.6e-12
    f = np.logspace(3, 9, 121)
    s = 2j * math.pi * f
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    got = bf.rc_filter(f, z, 1e3, 20e6)
    assert got[0] == pytest.approx(r, rel=0.01)
    assert got[1] == pytest.approx(c1, rel=0.01)
    assert got[2] == pytest.approx(c2, rel=0.01)
    with pytest.raises(ValueError):
        bf.rc_filter(f, -z, 1e3, 20e6)


def test_pulse_widths():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.2e-9), 1.8, 0.0)
    assert bf.pulse_widths(t, v, 0.9, 0, 10e-9)[0] == pytest.approx(0.2e-9, abs=2e-12)


def test_threshold_both_orders():
    assert bf.threshold([200e-12, 250e-12, 300e-12], [0, 1, 1]) == pytest.approx(225e-12)
    assert bf.threshold([300e-12, 200e-12, 250e-12], [1, 0, 0]) == pytest.approx(275e-12)
    with pytest.raises(ValueError):
        bf.threshold([200e-12, 300e-12], [1, 1])
    with pytest.raises(ValueError):
        bf.threshold([200e-12, 250e-12, 300e-12], [0, 1, 0])


def test_settle_fit_known():
    t = np.linspace(0, 2e-6, 4001)
    v = np.where(t < 20e-9, 0.0, 0.9 * (1 - np.exp(-(t - 20e-9) / 150e-9)))
    final, tau = bf.settle_fit(t, v, 20e-9)
    assert final == pytest.approx(0.9, abs=1e-4)
    assert tau == pytest.approx(150e-9, rel=0.01)
    final, tau = bf.settle_fit(t, 1.8 - v, 20e-9)
    assert tau == pytest.approx(150e-9, rel=0.01)
    with pytest.raises(ValueError):
        bf.settle_fit(t, np.zeros_like(t), 20e-9)


def test_band_average_known():
    f = np.logspace(3, 9, 61)
    assert bf.band_average(f, np.full_like(f, 2e-30), 1e4, 4e6) == pytest.approx(2e-30, rel=1e-6)
    # K/f averages to K ln(f_hi/f_lo) / (f_hi - f_lo)
    got = bf.band_average(f, 1e-24 / f, 1e4, 4e6)
    assert got == pytest.approx(1e-24 * math.log(400) / (4e6 - 1e4), rel=1e-3)
    with pytest.raises(ValueError):
        bf.band_average(f, 1e-24 / f, 1e2, 4e6)


# ---------------------------------------------------------------- fast and slow tuning paths

def two_paths(f, h0=1.3e-3, rho=0.32, tau=8e-6, delay=6e-9):
    """The sources' transconductance: a fast share rho and a slow path behind tau, both behind
    the fast path's own delay."""
    s = 2j * math.pi * np.asarray(f)
    return h0 * (rho + (1 - rho) / (1 + s * tau)) * np.exp(-s * delay)


F_SPLIT = np.logspace(2, 8, 121)


def test_two_path_fit_known():
    fit = bf.two_path_fit(F_SPLIT, two_paths(F_SPLIT), 100, 5e5, 0.01)
    print(fit)
    assert fit["h0"] == pytest.approx(1.3e-3, rel=1e-3)
    assert fit["rho"] == pytest.approx(0.32, rel=0.01)
    assert fit["tau"] == pytest.approx(8e-6, rel=0.01)
    assert fit["residual"] < 0.01

    # Another split, a tenth of the time constant, no delay: exact
    fit = bf.two_path_fit(F_SPLIT, two_paths(F_SPLIT, 2e-4, 0.6, 0.8e-6, 0), 100, 1e7)
    assert fit["rho"] == pytest.approx(0.6, rel=1e-6)
    assert fit["tau"] == pytest.approx(0.8e-6, rel=1e-6)
    assert fit["residual"] < 1e-6


@pytest.mark.parametrize("name, h, band, message", [
    ("delay seen up to 100 MHz", two_paths(F_SPLIT), (100, 1e8), "residual"),
    ("two slow poles", two_paths(F_SPLIT) / (1 + 2j * math.pi * F_SPLIT * 1e-6), (100, 5e5),
     "residual"),
    ("sign swapped", -two_paths(F_SPLIT), (100, 5e5), "not positive"),
    ("no slow path", two_paths(F_SPLIT, rho=1.0), (100, 5e5), "pole"),
    ("pole at the band's edge", two_paths(F_SPLIT, tau=2e-3), (100, 5e5), "pole"),
    ("NaN", np.where(F_SPLIT > 1e4, np.nan, two_paths(F_SPLIT)), (100, 5e5), "finite"),
    ("one value short", two_paths(F_SPLIT)[:-1], (100, 5e5), "one finite"),
    ("band outside the sweep", two_paths(F_SPLIT), (1e9, 1e10), "fewer than 10"),
])
def test_two_path_fit_refuses_garbled_input(name, h, band, message):
    with pytest.raises(ValueError) as err:
        bf.two_path_fit(F_SPLIT, h, *band, 0.01)
    print(f"{name}: {err.value}")
    assert message in str(err.value)


def test_pump_ratio_known():
    v = np.linspace(0.4, 1.4, 7)
    locked_up, locked_dn = 100e-6 - 2e-6 * v, 98e-6 + 2e-6 * v
    r = bf.pump_ratio(v, 0.3 * locked_up, 0.32 * locked_dn, locked_up, locked_dn, 0.8)
    assert r["up"] == pytest.approx(0.3, rel=1e-9)
    assert r["dn"] == pytest.approx(0.32, rel=1e-9)
    assert r["ratio"] == pytest.approx(0.31, rel=1e-9)
    assert (r["low"], r["high"]) == (pytest.approx(0.3), pytest.approx(0.32))


@pytest.mark.parametrize("change, message", [
    (lambda c: c.__setitem__(0, -c[0]), "not positive"),
    (lambda c: c.__setitem__(3, np.where(c[3] > 0, np.nan, 0)), "NaN"),
    (lambda c: c.__setitem__(1, c[1][:-1]), "one current a point"),
])
def test_pump_ratio_refuses_garbled_input(change, message):
    v = np.linspace(0.4, 1.4, 7)
    currents = [np.full(7, 30e-6), np.full(7, 30e-6), np.full(7, 100e-6), np.full(7, 100e-6)]
    change(currents)
    with pytest.raises(ValueError, match=message):
        bf.pump_ratio(v, *currents, 0.8)
    with pytest.raises(ValueError, match="outside the sweep"):
        bf.pump_ratio(v, *[np.full(7, 1e-5)] * 4, 1.5)


# ---------------------------------------------------------------- the parameter file

INTERFACE_KEYS = (
    ["corner", "vdd", "temp_c", "vctrl_points"] + [f"f_band_{b}" for b in range(16)]
    + ["lag_s", "c_v2i_f", "icp_points", "icp_up_a", "icp_dn_a", "leak_a", "r_ohm", "c1_f", "c2_f",
       "pfd_reset_s", "pump_q0_c", "late_tau_s", "div_delay_s", "preset_v", "preset_top_v",
       "preset_bottom_v", "preset_tau_s", "ring_start_s", "ring_sphi_a", "ring_sphi_b",
       "cp_noise_a2_hz", "cp_flicker_a2", "ref_jitter_s2_hz", "div_jitter_s2_hz",
       "kv_fast_ratio", "slow_tau_s", "icp_acq_ratio"])


def block_figures():
    p = {"vctrl_points": [0.4, 0.65, 0.9, 1.15, 1.4],
         "curves": {c: [1e9 / (1 + 0.1 * c) * (0.8 + 0.05 * k) for k in range(5)]
                    for c in range(16)},
         "icp_points": [0.4, 0.9, 1.4], "icp_up_a": [1e-4] * 3, "icp_dn_a": [0.99e-4] * 3}
    for key in INTERFACE_KEYS[20:]:
        p.setdefault(key, 1.5e-9)
    return p


def test_params_file_holds_the_interface():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model
    text = model.format_params(block_figures(), "tt", 1.8, 27.0, False)
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            name, *values = line.split()
            assert name not in rows
            rows[name] = values
    assert sorted(rows) == sorted(INTERFACE_KEYS)
    assert rows["corner"] == ["tt"]
    assert all(len(rows[f"f_band_{b}"]) == 5 for b in range(16))
    assert float(rows["f_band_15"][0]) < float(rows["f_band_0"][0])
    assert len(rows["icp_up_a"]) == len(rows["icp_points"]) == 3
    assert "design values" in text


def test_params_file_without_a_figure_fails():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model
    p = block_figures()
    del p["late_tau_s"]
    with pytest.raises(KeyError):
        model.format_params(p, "tt", 1.8, 27.0, False)


def test_params_file_noise_all_or_none():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model
    p = block_figures()
    for key in model.NOISE_KEYS:
        del p[key]
    text = model.format_params(p, "ss", 1.71, 125.0, False)
    assert not any(line.split()[0] in model.NOISE_KEYS for line in text.splitlines()
                   if line.strip() and not line.startswith("#"))
    p["cp_noise_a2_hz"] = 1e-22
    with pytest.raises(KeyError):
        model.format_params(p, "ss", 1.71, 125.0, False)
