"""Tests of the slow line's fit on the running ring: fast share and time constants from a
stepped and an unstepped run."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import slowline as sl  # noqa: E402

F0 = 200e6
T_STEP = 200e-9
SPAN = 3e-6


def run(fast, slow, tau_p, tau_n, d_p=-4e-3, d_n=3e-3, jump=0.0, stepped=True):
    """A ring at F0 whose frequency steps by fast at T_STEP and moves by slow times the mean of
    the lines' lags; each line jumps by jump times its diode's step (d_p or d_n) and then lags
    the diode, and carries a ripple at the ring's frequency."""
    t = np.arange(0, T_STEP + SPAN, 1 / F0 / 40)
    x = np.clip(t - T_STEP, 0, None)
    on = (t > T_STEP) if stepped else np.zeros_like(t, dtype=bool)
    shape = 1 - (np.exp(-x / tau_p) + np.exp(-x / tau_n)) / 2
    df = np.where(on, fast + slow * shape, 0.0)
    phase = F0 * t + np.concatenate([[0.0], np.cumsum(np.diff(t) * (df[1:] + df[:-1]) / 2)])
    d = np.sin(2 * np.pi * phase)
    w = {"time": t, "v(o0p)": 0.9 + d / 2, "v(o0n)": 0.9 - d / 2}
    for side, d_step, tau, mid in (("p", d_p, tau_p, 0.95), ("n", d_n, tau_n, 0.62)):
        step = np.where(on, 1.0, 0.0)
        w[f"v(xv2i.vb{side}sd)"] = mid + d_step * step
        w[f"v(vb{side}s)"] = (mid + d_step * step * (1 - (1 - jump) * np.exp(-x / tau))
                              + 2e-3 * np.sin(2 * np.pi * phase + 0.4))
    return w


def fit(**kw):
    result = sl.step_fit(run(**kw), run(stepped=False, **kw), T_STEP, 0.01)
    print("\n".join(sl.report(result)))
    return result


def test_known_share_and_time_constants():
    r = fit(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=2e-6)
    assert r["fast_share"] == pytest.approx(1 / 3, rel=0.01)
    assert r["tau_p"] == pytest.approx(3e-6, rel=0.02)
    assert r["tau_n"] == pytest.approx(2e-6, rel=0.02)
    assert r["diode_p"] == pytest.approx(-4e-3, rel=1e-3)
    assert r["diode_n"] == pytest.approx(3e-3, rel=1e-3)


def test_jump_at_the_step_leaves_the_time_constants():
    r = fit(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=2e-6, jump=0.02)
    assert r["tau_p"] == pytest.approx(3e-6, rel=0.02)
    assert r["tau_n"] == pytest.approx(2e-6, rel=0.02)
    assert r["jump_p"] == pytest.approx(-0.02 * 4e-3, rel=0.05)
    assert r["jump_n"] == pytest.approx(0.02 * 3e-3, rel=0.05)


def test_frequency_alone_gives_its_own_time_constant():
    r = fit(fast=0.7e6, slow=1.4e6, tau_p=2e-6, tau_n=2e-6)
    assert r["exp"]["tau"] == pytest.approx(2e-6, rel=0.03)
    assert r["exp"]["fast_share"] == pytest.approx(1 / 3, rel=0.02)
    low, high = r["exp"]["tau_span"]
    assert low <= r["exp"]["tau"] <= high and high < 1.05 * low
    assert r["fast_share"] == pytest.approx(1 / 3, rel=0.01)


def test_time_constants_in_both_orders():
    a = fit(fast=0.7e6, slow=1.4e6, tau_p=4e-6, tau_n=2e-6)
    b = fit(fast=0.7e6, slow=1.4e6, tau_p=2e-6, tau_n=4e-6)
    assert a["tau_p"] == pytest.approx(4e-6, rel=0.02)
    assert a["tau_n"] == pytest.approx(2e-6, rel=0.02)
    assert b["tau_p"] == pytest.approx(2e-6, rel=0.02)
    assert b["tau_n"] == pytest.approx(4e-6, rel=0.02)


def test_falling_step_keeps_the_share():
    r = fit(fast=-1.0e6, slow=-1.0e6, tau_p=3e-6, tau_n=3e-6, d_p=4e-3, d_n=-3e-3)
    assert r["fast_share"] == pytest.approx(0.5, rel=0.01)
    assert r["fast_hz"] < 0 and r["slow_hz"] < 0
    assert r["tau_p"] == pytest.approx(3e-6, rel=0.02)


def test_unlike_signs_fail():
    with pytest.raises(ValueError, match="unlike sign"):
        fit(fast=1.0e6, slow=-0.5e6, tau_p=3e-6, tau_n=3e-6)


def test_missing_vector_fails():
    w = run(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=3e-6)
    del w["v(xv2i.vbnsd)"]
    with pytest.raises(ValueError, match="vbnsd"):
        sl.step_fit(w, run(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=3e-6, stepped=False),
                    T_STEP, 0.01)


def test_runs_apart_before_the_step_fail():
    kw = dict(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=3e-6)
    other = run(stepped=False, **kw)
    other["time"] = other["time"] * (1 + 1e-4)
    with pytest.raises(ValueError, match="differ before the step"):
        sl.step_fit(run(**kw), other, T_STEP, 0.01)


def test_no_step_fails():
    kw = dict(fast=0.0, slow=0.0, tau_p=3e-6, tau_n=3e-6)
    with pytest.raises(ValueError, match="moves the frequency"):
        sl.step_fit(run(**kw), run(stepped=False, **kw), T_STEP, 0.01)


def test_short_run_fails():
    kw = dict(fast=0.7e6, slow=1.4e6, tau_p=3e-6, tau_n=3e-6)
    a, b = run(**kw), run(stepped=False, **kw)
    keep = a["time"] < T_STEP + 20e-9
    a = {k: v[keep] for k, v in a.items()}
    b = {k: v[keep] for k, v in b.items()}
    with pytest.raises(ValueError):
        sl.step_fit(a, b, T_STEP, 0.01)


def test_unfitted_exponential_is_reported():
    kw = dict(fast=0.7e6, slow=1e-3, tau_p=3e-6, tau_n=3e-6)
    r = sl.step_fit(run(**kw), run(stepped=False, **kw), T_STEP, 0.01)
    rows = sl.report(r)
    print("\n".join(rows))
    assert "failed" in r["exp"] and "not fitted" in rows[-1]
