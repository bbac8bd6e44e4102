"""Fast share and slow time constant from a vctrl step on the running ring"""
import math

import numpy as np

from tools import meas

LINES = {"p": ("v(vbps)", "v(xv2i.vbpsd)"), "n": ("v(vbns)", "v(xv2i.vbnsd)")}
DIFF = ("v(o0p)", "v(o0n)")
WINDOW = 16             # ring cycles a window
SETTLE = 30e-9          # from the step to the fast path's settled frequency
BEFORE = 2              # windows compared before the step
MATCH_HZ = 1e3          # the largest window difference the runs may show before the step


def _edges(w, t_step, cycles):
    """Rising edges of the ring from BEFORE windows ahead of the step, a window's end on the
    last edge before it."""
    d = meas.differential(w, *DIFF)
    e = meas.crossings(w["time"], d, 0.0, "rise")
    start = int(np.searchsorted(e, t_step)) - 1 - BEFORE * cycles
    if start < 0:
        raise ValueError(f"slow line: fewer than {BEFORE} windows before the step")
    return e[start:]


def _window_means(t, v, edges):
    """The mean of v over each span between consecutive edges (trapezoid)."""
    c = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    area = np.interp(edges, t, c)
    return np.diff(area) / np.diff(edges)


def windows(stepped, unstepped, t_step, cycles=WINDOW):
    """Window means of the stepped run less the unstepped one, edge for edge from BEFORE windows
    ahead of the step: time (the stepped run's window middle), frequency and every line and diode.

    Raises when a vector is missing, when the runs hold fewer than four windows after the step
    or when they differ before it by more than MATCH_HZ."""
    for w, name in ((stepped, "stepped"), (unstepped, "unstepped")):
        missing = [v for v in ("time",) + DIFF + sum(LINES.values(), ()) if v not in w]
        if missing:
            raise ValueError(f"slow line: the {name} run has no {', '.join(missing)}")
    e_s, e_u = _edges(stepped, t_step, cycles), _edges(unstepped, t_step, cycles)
    count = (min(e_s.size, e_u.size) - 1) // cycles
    if count < 6:
        raise ValueError("slow line: fewer than six windows in the runs")
    e_s, e_u = e_s[:count * cycles + 1:cycles], e_u[:count * cycles + 1:cycles]
    out = {"t": (e_s[1:] + e_s[:-1]) / 2, "start": e_s[:-1], "end": e_s[1:],
           "df": cycles / np.diff(e_s) - cycles / np.diff(e_u)}
    for side, names in LINES.items():
        for key, name in zip(("line", "diode"), names):
            out[f"{key}_{side}"] = (_window_means(stepped["time"], stepped[name], e_s)
                                    - _window_means(unstepped["time"], unstepped[name], e_u))
    before = e_s[1:] < t_step
    if np.max(np.abs(out["df"][before])) > MATCH_HZ:
        raise ValueError("slow line: the runs differ before the step by "
                         f"{np.max(np.abs(out['df'][before])):.3g} Hz")
    if (~before).sum() < 4:
        raise ValueError("slow line: fewer than four windows after the step")
    return out


def lag_tau(win, side, t_step, t_from):
    """Time constant of the first-order lag line' = (diode - line) / tau from t_step on, and
    the line's jump at the step: the least-squares fit of line = jump + (the integral of
    (diode - line) from t_step) / tau, both as window means, over the windows from t_from.

    The step couples into the line through capacitance within a few nanoseconds (tens of
    microvolts on the running ring), which the jump takes up."""
    line, diode = win[f"line_{side}"], win[f"diode_{side}"]
    start, end = win["start"], win["end"]
    # both runs agree before the step, so a window's mean times its length is its exact integral
    gap = (diode - line) * (end - start)
    area = np.cumsum(gap) - gap / 2
    keep = start >= t_from
    x, y = area[keep], line[keep]
    if not np.ptp(y) > 0:
        raise ValueError(f"slow line: the {side} line does not move after the step")
    a = np.column_stack([np.ones_like(x), x])
    (jump, rate), *_ = np.linalg.lstsq(a, y, rcond=None)
    if not rate > 0:
        raise ValueError(f"slow line: the {side} line moves away from its diode")
    residual = float(np.max(np.abs(a @ np.array([jump, rate]) - y)))
    return float(1 / rate), float(jump), residual


def exp_fit(t, y, t_step, tau_lo=1e-7, tau_hi=1e-3, flat=1.01):
    """F, S and tau of y = F + S (1 - exp(-(t - t_step) / tau)) (linear in F and S, tau
    searched on a log scale), with the largest residual and the span of tau over which the
    rms residual stays within flat of its least (a record much shorter than tau pins F and
    S / tau, not tau)."""
    x = t - t_step

    def solve(tau):
        a = np.column_stack([np.ones_like(x), 1 - np.exp(-x / tau)])
        coef = np.linalg.lstsq(a, y, rcond=None)[0]
        return coef, a @ coef - y

    def cost(log_tau):
        return float(np.sum(solve(10 ** log_tau)[1] ** 2))

    grid = np.linspace(math.log10(tau_lo), math.log10(tau_hi), 201)
    costs = np.array([cost(g) for g in grid])
    k = int(np.argmin(costs))
    if k in (0, grid.size - 1):
        raise ValueError("slow line: the exponential's time constant is at the end of its "
                         f"search ({10 ** grid[k]:.3g} s)")
    lo, hi = grid[k - 1], grid[k + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - golden * (hi - lo), lo + golden * (hi - lo)
        if cost(a) < cost(b):
            hi = b
        else:
            lo = a
    tau = float(10 ** ((lo + hi) / 2))
    (fast, slow), err = solve(tau)
    near = np.append(grid[costs <= flat ** 2 * cost(math.log10(tau))], math.log10(tau))
    return {"fast": float(fast), "slow": float(slow), "tau": tau,
            "residual": float(np.max(np.abs(err))),
            "tau_span": (float(10 ** near.min()), float(10 ** near.max()))}


def share_on(shape, df):
    """Fast and slow parts of df = fast + slow shape (least squares)."""
    a = np.column_stack([np.ones_like(shape), shape])
    (fast, slow), *_ = np.linalg.lstsq(a, df, rcond=None)
    if not (fast > 0 and slow > 0 or fast < 0 and slow < 0):
        raise ValueError(f"slow line: fast {fast:.3g} Hz and slow {slow:.3g} Hz of unlike sign")
    residual = float(np.max(np.abs(a @ np.array([fast, slow]) - df)))
    return float(fast), float(slow), residual


def step_fit(stepped, unstepped, t_step, dv, cycles=WINDOW):
    """The fast share and the slow time constants from a vctrl step of dv at t_step.

    Lines: each slow line's lag behind its diode. Frequency: the fast step F and the slow
    gain S from f = F + S u(t), where u is a line's move over its diode's settled move (so u
    tends to 1), for the mean of the two lines and for each alone (the two lines move alike,
    so the frequency can't tell their weights apart); and, apart from the lines, an
    exponential fitted to the frequency. Raises when the step does not move the frequency."""
    win = windows(stepped, unstepped, t_step, cycles)
    after = win["start"] >= t_step + SETTLE
    if after.sum() < 4:
        raise ValueError("slow line: fewer than four windows after the fast path settles")
    t, df = win["t"][after], win["df"][after]
    if not abs(df.mean()) > 100 * MATCH_HZ:
        raise ValueError(f"slow line: the step moves the frequency by {df.mean():.3g} Hz only")
    out = {"windows": win, "dv": dv, "t_step": t_step, "shares": {}}
    shapes = {}
    for side in LINES:
        tau, jump, residual = lag_tau(win, side, t_step, t_step + SETTLE)
        d_final = float(win[f"diode_{side}"][after].mean())
        if not abs(d_final) > 0:
            raise ValueError(f"slow line: the {side} diode does not move")
        out.update({f"tau_{side}": tau, f"jump_{side}": jump, f"line_residual_{side}": residual,
                    f"diode_{side}": d_final})
        shapes[side] = win[f"line_{side}"][after] / d_final
    shapes["mean"] = sum(shapes[side] for side in LINES) / len(LINES)
    for name, shape in shapes.items():
        fast, slow, residual = share_on(shape, df)
        out["shares"][name] = {"fast": fast, "slow": slow, "share": fast / (fast + slow),
                               "residual": residual}
    mean = out["shares"]["mean"]
    out.update(fast_hz=mean["fast"], slow_hz=mean["slow"], fast_share=mean["share"],
               residual_hz=mean["residual"])
    # A short record may leave the exponential unfitted: say so and keep the lines' figures
    try:
        out["exp"] = exp_fit(t, df, t_step)
        out["exp"]["fast_share"] = out["exp"]["fast"] / (out["exp"]["fast"] + out["exp"]["slow"])
    except ValueError as exc:
        out["exp"] = {"failed": str(exc)}
    return out


def report(fit):
    dv = fit["dv"]
    e = fit["exp"]
    rows = [f"vctrl step {dv*1e3:.1f} mV: diodes move {fit['diode_p']*1e3:+.3f} mV (p) and "
            f"{fit['diode_n']*1e3:+.3f} mV (n)"]
    for side in LINES:
        rows.append(f"slow line {side}: tau {fit[f'tau_{side}']*1e6:.3f} us, jump at the step "
                    f"{fit[f'jump_{side}']*1e6:+.2f} uV (largest residual "
                    f"{fit[f'line_residual_{side}']*1e6:.2f} uV)")
    for name, s in fit["shares"].items():
        rows.append(f"frequency on the {name} line shape: fast {s['fast']/dv/1e6:.2f} MHz/V, "
                    f"slow {s['slow']/dv/1e6:.2f} MHz/V, fast share {s['share']:.4f} (largest "
                    f"residual {s['residual']/1e3:.1f} kHz)")
    if "failed" in e:
        rows.append(f"frequency alone: not fitted ({e['failed']})")
        return rows
    rows.append(f"frequency alone: fast {e['fast']/dv/1e6:.2f} MHz/V, slow "
                f"{e['slow']/dv/1e6:.2f} MHz/V, fast share {e['fast_share']:.4f}, tau "
                f"{e['tau']*1e6:.3f} us, rms within 1 % from {e['tau_span'][0]*1e6:.2f} to "
                f"{e['tau_span'][1]*1e6:.2f} us (largest residual {e['residual']/1e3:.1f} kHz)")
    return rows
