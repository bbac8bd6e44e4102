"""Fits and measurements of the model bench's block simulations."""
import math

import numpy as np

from tools import meas


def _finite(x, name, min_len=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise ValueError(f"{name}: need a 1-D array of at least {min_len} values")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: NaN or infinity")
    return a


# ---------------------------------------------------------------- ring frequency

def whole_cycle_frequency(t, d, t0, t1):
    """Frequency of a differential signal d over the whole cycles inside [t0, t1].

    Both crossing directions count: 2m + 1 crossings span m cycles. Needs three crossings."""
    c = meas.crossings(t, d, 0.0, "both", t0, t1)
    if c.size < 3:
        raise ValueError(f"{c.size} crossings in [{t0:g}, {t1:g}] s: no whole cycle")
    m = (c.size - 1) // 2
    return m / (c[2 * m] - c[0])


def cycle_frequencies(t, d, t0=None, t1=None):
    """(mid-times, frequencies) of each whole cycle between rising crossings of d."""
    r = meas.crossings(t, d, 0.0, "rise", t0, t1)
    if r.size < 2:
        raise ValueError("fewer than two rising crossings: no whole cycle")
    return (r[1:] + r[:-1]) / 2, 1.0 / np.diff(r)


def step_lag(t, f, t_step, t_settled):
    """Time constant of the first-order lag with the same step-response area as f(t).

    f0: the mean of the samples before t_step; f1: the mean from t_settled on. The area of
    (f1 - f) / (f1 - f0) from t_step to t_settled (f at t_step taken as f0) is the lag; for a
    delay plus lags it is their sum, which is the low-frequency phase lag a loop sees.
    Raises when the step is smaller than the spread of the settled samples."""
    t = _finite(t, "t", 4)
    f = _finite(f, "f", 4)
    if t.size != f.size or not np.all(np.diff(t) > 0):
        raise ValueError("lag: t and f of unequal length or t not increasing")
    before, after = f[t < t_step], f[t >= t_settled]
    inside = (t >= t_step) & (t < t_settled)
    if before.size < 2 or after.size < 2 or inside.sum() < 2:
        raise ValueError("lag: too few samples before, during or after the step")
    f0, f1 = float(before.mean()), float(after.mean())
    if abs(f1 - f0) < 10 * max(float(after.std()), 1e-9 * abs(f1)):
        raise ValueError("lag: no step in the frequency")
    tt = np.concatenate([[t_step], t[inside], [t_settled]])
    ff = np.concatenate([[f0], f[inside], [f1]])
    y = (f1 - ff) / (f1 - f0)
    return float(np.sum(np.diff(tt) * (y[1:] + y[:-1]) / 2))


# ---------------------------------------------------------------- waveform figures

def integrate(t, y, t0, t1):
    """Integral of y dt over [t0, t1], trapezoids, the ends interpolated."""
    t, y = meas._waveform(t, y, "y")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0:g}, {t1:g}] s outside the data")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def edge_delay(t, clock, out, level, t0, t1):
    """Mean delay from clock's last rising zero crossing to each rising crossing of out."""
    r_out = meas.crossings(t, out, level, "rise", t0, t1)
    r_clk = meas.crossings(t, clock, 0.0, "rise", None, t1)
    delays = [e - r_clk[r_clk < e][-1] for e in r_out if (r_clk < e).any()]
    if not delays:
        raise ValueError("no clock edge ahead of an output edge")
    return float(np.mean(delays))


def slew(t, v, level, t0, t1, edge="rise"):
    """Mean |dv/dt| of v where it crosses level in the given direction, V/s."""
    t, v = meas._waveform(t, v)
    c = meas.crossings(t, v, level, edge, t0, t1)
    dvdt = np.gradient(v, t)
    return float(np.mean(np.abs(np.interp(c, t, dvdt))))


def cycle_points(t, d, vectors, t0, t1, n):
    """Values of vectors at n equally spaced phases of the last whole cycle of d in [t0, t1].

    Phase 0 is d's rising zero crossing. Returns a list of n dicts with 'x' (0 .. 1) and each
    vector's value."""
    r = meas.crossings(t, d, 0.0, "rise", t0, t1)
    if r.size < 2:
        raise ValueError("no whole cycle for the bias points")
    a, b = r[-2], r[-1]
    points = []
    for j in range(n):
        tj = a + (b - a) * j / n
        row = {"x": j / n}
        for name, vec in vectors.items():
            row[name] = float(np.interp(tj, t, vec))
        points.append(row)
    return points


def start_time(t, d, t_en, t_ref0, t_ref1, swing_tol=0.9, period_tol=0.02):
    """Time from t_en to the first cycle of d after which every cycle up to t_ref0 has at least
    swing_tol of the settled peak and a period within period_tol of the settled one (both
    from [t_ref0, t_ref1])."""
    t, d = meas._waveform(t, d, "d")
    r = meas.crossings(t, d, 0.0, "rise", t_en, t_ref1)
    ref = r[r >= t_ref0]
    if ref.size < 2 or r[r < t_ref0].size < 2:
        raise ValueError("start: too few cycles before or inside the reference window")
    period = float(np.mean(np.diff(ref)))
    peak = float(d[(t >= t_ref0) & (t <= t_ref1)].max())
    good = []
    for a, b in zip(r[:-1], r[1:]):
        if b > t_ref0:
            break
        top = d[(t >= a) & (t <= b)].max()
        good.append(top >= swing_tol * peak and abs((b - a) / period - 1) <= period_tol)
    k = len(good)
    while k > 0 and good[k - 1]:
        k -= 1
    if k == len(good):
        raise ValueError("start: the ring has not settled before the reference window")
    return float(r[k] - t_en)


# ---------------------------------------------------------------- impulse sensitivity

def _window_lines(c, rising, windows):
    """Joint least squares over crossing times c (global index j): c_j = a_w + s_w j + delta
    for falling crossings, one (a_w, s_w) per window, delta common."""
    nw = len(windows)
    rows, rhs = [], []
    for w, (lo, hi) in enumerate(windows):
        idx = np.nonzero((c > lo) & (c < hi))[0]
        if idx.size < 3 or rising[idx].all() or (~rising[idx]).all():
            raise ValueError(f"ISF: window {w} ({lo:g} .. {hi:g} s) holds {idx.size} crossings")
        for j in idx:
            row = np.zeros(2 * nw + 1)
            row[2 * w], row[2 * w + 1] = 1.0, float(j)
            row[-1] = 0.0 if rising[j] else 1.0
            rows.append(row)
            rhs.append(c[j])
    coef, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return coef[0:-1:2], coef[1:-1:2]


def isf_from_kicks(t, d, node, kicks, q, t_mid, t_end, skip=1.0):
    """Impulse sensitivity of a ring from charge kicks in one transient.

    d: the differential tap (phase 0 at its rising zero crossing); node: the kicked node's
    voltage; kicks: start times of the kicks, each delivering charge q, its centre t_mid after
    the start; t_end: end of the last window. Between kicks, each window's crossings (from
    `skip` cycles after a kick to the next) give a line of crossing time against crossing index;
    a kick's time shift is the next window's line less the previous one's, both read at the
    kick. h = dphi/dq (advance positive, rad/C).

    Also q_max = C_node x swing, with C_node = 2 pi / (h x slew x T) at the kick of largest |h|
    (there the kick shifts the node's own transition by q / (C_node slew)), and
    Gamma = h q_max, its rms and mean over a uniform phase grid."""
    t, d = meas._waveform(t, d, "d")
    node = meas._vector(node, "node", t.size)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 4 or not np.all(np.diff(kicks) > 0):
        raise ValueError("ISF: need at least four kicks in time order")
    c = meas.crossings(t, d, 0.0, "both", None, t_end)
    dd = np.gradient(d, t)
    rising = np.interp(c, t, dd) > 0
    period0 = 2 * float(np.median(np.diff(c[c < kicks[0]])))
    starts = np.concatenate([[kicks[0] - 2.5 * period0], kicks + skip * period0])
    ends = np.concatenate([kicks, [t_end]])
    a, s = _window_lines(c, rising, list(zip(starts, ends)))
    xs, hs, shifts = [], [], []
    for k, tk in enumerate(kicks):
        tm = tk + t_mid
        jstar = (tm - a[k]) / s[k]
        dt = a[k + 1] + s[k + 1] * jstar - tm
        period = 2 * s[k]
        r_prev = c[(c < tk) & rising]
        if r_prev.size == 0:
            raise ValueError("ISF: no rising crossing ahead of a kick")
        xs.append(((tm - r_prev[-1]) / period) % 1.0)
        hs.append(-2 * math.pi * dt / period / q)
        shifts.append(dt)
    xs, hs = np.array(xs), np.array(hs)
    order = np.argsort(xs)
    xs, hs = xs[order], hs[order]
    k = int(np.argmax(np.abs(hs)))
    tk = kicks[order][k]
    dvdt = float(abs(np.interp(tk, t, np.gradient(node, t))))
    if dvdt <= 0:
        raise ValueError("ISF: the kicked node is flat at the largest sensitivity")
    c_node = 2 * math.pi / (abs(hs[k]) * dvdt * period0)
    ref = (t > kicks[0] - 2 * period0) & (t < kicks[0])
    swing = float(node[ref].max() - node[ref].min())
    q_max = c_node * swing
    grid = np.linspace(0, 1, 256, endpoint=False)
    g = np.interp(grid, xs, hs, period=1.0) * q_max
    return {"isf_x": xs, "isf_h": hs, "period_s": period0, "c_node_f": c_node,
            "q_max_c": q_max, "gamma_rms": float(np.sqrt(np.mean(g ** 2))),
            "gamma_dc": float(np.mean(g)), "shift_max_s": float(np.max(np.abs(shifts)))}


def sensitivity_at(isf, x):
    """h (rad/C) at phases x (0 .. 1), periodic interpolation of the kicks."""
    return np.interp(np.asarray(x, dtype=float) % 1.0, isf["isf_x"], isf["isf_h"], period=1.0)


# ---------------------------------------------------------------- noise

def white_flicker(f, s, f_lo=1e3, f_hi=1e8):
    """(S, K) of S(f) = S + K/f fitted to a PSD s over [f_lo, f_hi], relative errors weighed
    alike, both parts non-negative (a part that fits negative is dropped and the other refitted:
    an off device's tiny noise need not follow the form)."""
    f = _finite(f, "f", 3)
    s = _finite(s, "s", 3)
    if f.size != s.size or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("noise fit: frequencies and PSD must be positive and of equal length")
    keep = (f >= f_lo) & (f <= f_hi)
    if keep.sum() < 3:
        raise ValueError("noise fit: fewer than three points in the band")
    f, s = f[keep], s[keep]
    basis = np.column_stack([1 / s, 1 / (f * s)])

    def fit(cols):
        coef, *_ = np.linalg.lstsq(basis[:, cols], np.ones_like(s), rcond=None)
        full = np.zeros(2)
        full[cols] = coef
        return full, float(np.sum((basis @ full - 1) ** 2))

    best, _ = fit([0, 1])
    if best.min() < 0:
        best = min((fit([0]), fit([1])), key=lambda fr: fr[1])[0]
    if best.min() < 0:
        raise ValueError("noise fit: no non-negative fit")
    return float(best[0]), float(best[1])


def phase_noise_coefficients(h, white, flicker, nodes):
    """A and B of the single-sided S_phi(f) = A/f^2 + B/f^3 of a ring (Hajimiri and Lee).

    h: the node's sensitivity dphi/dq (rad/C) at m equally spaced phases; white[p][j],
    flicker[p][j]: S (A^2/Hz) and K (A^2) of path p of the node's devices at phase j; nodes:
    how many alike nodes the ring has. The phase is the integral of h i(t) dt, so white noise
    gives mean(h^2 S) / (2 pi f)^2 and flicker, seen through the cycle's mean,
    (mean(h sqrt K))^2 / (2 pi f)^2 per path."""
    h = _finite(h, "h", 2)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != flicker.shape or white.ndim != 2 or white.shape[1] != h.size:
        raise ValueError("noise: paths x phases arrays must match the phases of h")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise ValueError("noise: negative or non-finite PSD")
    a = nodes * float(np.mean(h ** 2 * white.sum(axis=0))) / (4 * math.pi ** 2)
    b = nodes * float(np.sum(np.mean(h * np.sqrt(flicker), axis=1) ** 2)) / (4 * math.pi ** 2)
    return a, b


# ---------------------------------------------------------------- filter, PFD, preset

def rc_filter(f, z, f_low, f_mid):
    """R, C1, C2 of the filter Z = 1 / (jw C2 + 1 / (R + 1/(jw C1))) from its impedance.

    C1 + C2 from the lowest point at or above f_low; at the point nearest f_mid, C2 such that the
    rest (Y - jw C2) is R in series with C1 = (C1 + C2) - C2 (bisection)."""
    f = _finite(f, "f", 2)
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape or not np.all(np.isfinite(z)):
        raise ValueError("filter: impedance missing or garbled")
    k0 = int(np.argmax(f >= f_low))
    if f[k0] < f_low:
        raise ValueError("filter: no point at or above f_low")
    w0 = 2 * math.pi * f[k0]
    c_total = float((1 / z[k0]).imag / w0)
    k1 = int(np.argmin(np.abs(f - f_mid)))
    w1 = 2 * math.pi * f[k1]
    y1 = 1 / z[k1]
    if c_total <= 0 or y1.real <= 0:
        raise ValueError("filter: not a capacitive network with a series resistor")

    def mismatch(c2):
        zs = 1 / (y1 - 1j * w1 * c2)
        return -zs.imag * w1 - 1 / (c_total - c2)

    lo, hi = 0.0, c_total * (1 - 1e-9)
    if mismatch(lo) * mismatch(hi) > 0:
        raise ValueError("filter: no C2 fits the impedance")
    for _ in range(200):
        mid = (lo + hi) / 2
        if mismatch(lo) * mismatch(mid) <= 0:
            hi = mid
        else:
            lo = mid
    c2 = (lo + hi) / 2
    r = float((1 / (y1 - 1j * w1 * c2)).real)
    return r, c_total - c2, c2


def pulse_widths(t, v, level, t0, t1):
    """Widths of the high pulses of v that start and end inside [t0, t1]."""
    r = meas.crossings(t, v, level, "rise", t0, t1)
    f = meas.crossings(t, v, level, "fall", t0, t1)
    widths = [f[f > a][0] - a for a in r if (f > a).any()]
    if not widths:
        raise ValueError("no whole pulse in the window")
    return np.array(widths)


def threshold(errors, flags):
    """Edge error at which a flag turns on: the mid-point between the largest error without it
    and the smallest with it. Raises unless the errors bracket it (off below, on above)."""
    errors = _finite(errors, "errors", 2)
    flags = np.asarray(flags, dtype=bool)
    if flags.shape != errors.shape:
        raise ValueError("threshold: one flag an error")
    order = np.argsort(errors)
    e, fl = errors[order], flags[order]
    if fl[0] or not fl[-1]:
        raise ValueError("threshold: the errors do not bracket it")
    k = int(np.argmax(fl))
    if not fl[k:].all():
        raise ValueError("threshold: the flag is not monotonic in the error")
    return float((e[k - 1] + e[k]) / 2)


def settle_fit(t, v, t_start):
    """(final value, time constant) of v(t) after t_start: the final value is the last sample,
    the time constant the time to cover 1 - 1/e of the way from the value at t_start."""
    t, v = meas._waveform(t, v)
    v_end = float(v[-1])
    v0 = float(np.interp(t_start, t, v))
    if abs(v_end - v0) < 1e-3:
        raise ValueError("settle: no step")
    target = v_end - (v_end - v0) / math.e
    c = meas.crossings(t, v - target, 0.0, "rise" if v_end > v0 else "fall", t_start, None)
    return v_end, float(c[0] - t_start)


def band_average(f, s, f_lo, f_hi):
    """Mean of a PSD s over [f_lo, f_hi] in linear frequency (the white PSD of equal integral),
    trapezoids between log-interpolated samples."""
    f = _finite(f, "f", 2)
    s = _finite(s, "s", 2)
    if f.size != s.size or np.any(f <= 0) or np.any(s <= 0) or not np.all(np.diff(f) > 0):
        raise ValueError("band average: frequencies and PSD must be positive, f increasing")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ValueError(f"band average: [{f_lo:g}, {f_hi:g}] Hz outside the data")
    grid = np.geomspace(f_lo, f_hi, 400)
    y = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    return float(np.sum(np.diff(grid) * (y[1:] + y[:-1]) / 2) / (f_hi - f_lo))


# ---------------------------------------------------------------- fast and slow tuning paths

def two_path_fit(f, h, f_lo, f_hi, residual_max=0.02):
    """H0, rho and tau of H(f) = H0 (rho + (1 - rho) / (1 + j 2 pi f tau)), a fast path with
    rho of the gain beside a slow one behind a pole, fitted to a complex response over
    [f_lo, f_hi] (least squares: linear in H0 rho and H0 (1 - rho), searched in tau).

    Raises when the band holds fewer than 10 points, H0 is not positive, rho is outside
    (0, 1), the pole is less than a decade inside the band or the largest residual exceeds
    residual_max of H0."""
    f = _finite(f, "f", 10)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("two-path fit: one finite response value a frequency needed")
    keep = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"two-path fit: fewer than 10 points in [{f_lo:g}, {f_hi:g}] Hz")
    f, h = f[keep], h[keep]
    w = 2 * math.pi * f

    def solve(tau):
        basis = np.column_stack([np.ones_like(w), 1 / (1 + 1j * w * tau)])
        a = np.vstack([basis.real, basis.imag])
        coef = np.linalg.lstsq(a, np.concatenate([h.real, h.imag]), rcond=None)[0]
        return coef, basis @ coef - h

    def cost(log_tau):
        return float(np.sum(np.abs(solve(10 ** log_tau)[1]) ** 2))

    # Scan tau over the band's time constants, then narrow by golden section
    grid = np.linspace(math.log10(1 / w.max()), math.log10(1 / w.min()), 121)
    k = int(np.argmin([cost(x) for x in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - golden * (hi - lo), lo + golden * (hi - lo)
        if cost(a) < cost(b):
            hi = b
        else:
            lo = a
    tau = float(10 ** ((lo + hi) / 2))
    (fast, slow), err = solve(tau)

    # Check the fit
    h0 = float(fast + slow)
    if not h0 > 0:
        raise ValueError(f"two-path fit: H0 {h0:.3g} is not positive (the response falls)")
    rho = float(fast / h0)
    if not 0 < rho < 1:
        raise ValueError(f"two-path fit: fast share {rho:.3g} outside 0..1")
    f_pole = 1 / (2 * math.pi * tau)
    if not 10 * f.min() <= f_pole <= f.max() / 10:
        raise ValueError(f"two-path fit: pole at {f_pole:.3g} Hz, less than a decade inside "
                         f"[{f.min():g}, {f.max():g}] Hz")
    residual = float(np.max(np.abs(err)) / h0)
    if residual > residual_max:
        raise ValueError(f"two-path fit: largest residual {residual:.2%} of H0, more than "
                         f"{residual_max:.2%}")
    return {"h0": h0, "rho": rho, "tau": tau, "residual": residual}


def pump_ratio(v, up_acquire, dn_acquire, up_locked, dn_locked, at):
    """Pump current with lock low over that with lock high: up and down at the control
    voltage at (interpolated), their mean (ratio), and the lowest and highest of both over
    the sweep. Raises on a garbled sweep or a current that is not positive."""
    v = _finite(v, "v", 2)
    currents = [_finite(x, name, 2) for x, name in ((up_acquire, "up, lock low"),
                                                    (dn_acquire, "down, lock low"),
                                                    (up_locked, "up, lock high"),
                                                    (dn_locked, "down, lock high"))]
    if any(x.size != v.size for x in currents) or not np.all(np.diff(v) > 0):
        raise ValueError("pump ratio: one current a point of an increasing sweep needed")
    if min(x.min() for x in currents) <= 0:
        raise ValueError("pump ratio: a pump current is not positive")
    if not v[0] <= at <= v[-1]:
        raise ValueError(f"pump ratio: {at:.3f} V outside the sweep")
    up = currents[0] / currents[2]
    dn = currents[1] / currents[3]
    r_up, r_dn = float(np.interp(at, v, up)), float(np.interp(at, v, dn))
    both = np.concatenate([up, dn])
    return {"up": r_up, "dn": r_dn, "ratio": (r_up + r_dn) / 2, "low": float(both.min()),
            "high": float(both.max())}
