"""Measurements on ngspice transient waveforms for the Avequad benches.

Input is an ngspice ``wrdata`` file written with ``set wr_singlescale`` and
``set wr_vecnames``: one header line of vector names (``time`` first), then
whitespace-separated rows of floats, time strictly increasing.

Every function raises ValueError on missing, empty, non-finite, non-monotonic
or otherwise garbled input, and when there is nothing to measure. No function
returns a default value.

Conventions
- Crossing times are linearly interpolated between samples.  A rising
  crossing is a step from v <= level to v > level; a falling crossing is a
  step from v > level to v <= level.
- A window [t0, t1] (either end optional) keeps the crossings with
  t0 <= t <= t1.
- Phases are in degrees in [0, 360); b lags a by phi when b's rising edges
  come phi/360 of a period after a's.
- Times are in seconds, frequencies in Hz, power in W.
"""

import math
import os

import numpy as np

__all__ = [
    "read_wrdata", "crossings", "differential", "frequency", "duty_pct",
    "phase_lag_deg", "edge_errors", "tie", "pk_pk", "spur_dbc",
    "step_peak", "settling_cycles", "step_model_error_pct",
    "average_power_w", "worst", "charge_linearity",
]

# A supply probe whose minority-sign charge exceeds this share of the
# majority-sign charge, or which has the minority sign over more than half of
# the window, is taken as a garbled probe (see average_power_w).
_POWER_MINORITY_CHARGE = 0.2
_POWER_MINORITY_TIME = 0.5

# Two clocks compared by phase_lag_deg must agree in mean period to this.
_PHASE_PERIOD_TOL = 0.01


# ---------------------------------------------------------------- checks

def _vector(x, name, min_len=1):
    """Return x as a finite 1-D float array of at least min_len samples."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} samples, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return a


def _increasing(a, name):
    if a.size > 1 and not np.all(np.diff(a) > 0):
        k = int(np.argmax(np.diff(a) <= 0))
        raise ValueError(f"{name}: not strictly increasing at index {k + 1} "
                         f"({a[k]!r} then {a[k + 1]!r})")
    return a


def _scalar(x, name):
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(f):
        raise ValueError(f"{name}: not finite: {x!r}")
    return f


def _waveform(t, v, vname="v"):
    t = _increasing(_vector(t, "t", 2), "t")
    v = _vector(v, vname, 2)
    if v.size != t.size:
        raise ValueError(f"{vname}: {v.size} samples against {t.size} times")
    return t, v


def _window(t0, t1):
    lo = -math.inf if t0 is None else _scalar(t0, "t0")
    hi = math.inf if t1 is None else _scalar(t1, "t1")
    if not lo < hi:
        raise ValueError(f"empty window: t0 = {t0!r}, t1 = {t1!r}")
    return lo, hi


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns a dict of vector name (as in the header, e.g. 'time', 'v(o0p)')
    to a float array.  Raises ValueError on a missing or unreadable file, a
    missing or bad header, ragged rows, non-numeric or non-finite fields,
    fewer than two rows, or time that goes back.  A time point written twice
    (ngspice does so at event breakpoints) keeps its later row.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from None

    rows = [(n + 1, ln.split()) for n, ln in enumerate(lines) if ln.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")
    hline, names = rows[0]
    if names[0] != "time":
        raise ValueError(f"{path}:{hline}: header must start with 'time', got "
                         f"{names[0]!r} (write with set wr_singlescale and "
                         "set wr_vecnames)")
    if len(names) < 2:
        raise ValueError(f"{path}:{hline}: header names no vector after time")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}:{hline}: header field {name!r} is a number")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{hline}: repeated vector name in header")

    body = rows[1:]
    if len(body) < 2:
        raise ValueError(f"{path}: {len(body)} data rows, need at least 2")
    for n, fields in body:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, header has "
                             f"{len(names)}")
    try:
        data = np.array([f for _, fields in body for f in fields], dtype=float)
    except ValueError:
        for n, fields in body:
            for f in fields:
                try:
                    float(f)
                except ValueError:
                    raise ValueError(f"{path}:{n}: non-numeric field "
                                     f"{f!r}") from None
        raise
    arr = data.reshape(len(body), len(names))
    bad = ~np.isfinite(arr)
    if bad.any():
        n = body[int(np.nonzero(bad.any(axis=1))[0][0])][0]
        raise ValueError(f"{path}:{n}: NaN or infinite field")
    d = np.diff(arr[:, 0])
    if not np.all(d >= 0):
        k = int(np.argmax(d < 0))
        raise ValueError(f"{path}: time goes back after data row "
                         f"{k + 1} ({arr[k, 0]!r} then {arr[k + 1, 0]!r})")
    # ngspice writes a time point twice at an event breakpoint (XSPICE bridges, source
    # corners): keep the later row of each such pair, so that time strictly increases.
    keep = np.append(d > 0, True)
    arr = arr[keep]
    if arr.shape[0] < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")
    return {name: arr[:, j].copy() for j, name in enumerate(names)}


def differential(w, p, n):
    """w[p] - w[n] for a dict of vectors from read_wrdata."""
    for key in (p, n):
        if key not in w:
            raise ValueError(f"no vector {key!r}; have {sorted(w)}")
    a = _vector(w[p], p, 1)
    b = _vector(w[n], n, 1)
    if a.size != b.size:
        raise ValueError(f"{p} and {n} differ in length ({a.size}, {b.size})")
    return a - b


# ---------------------------------------------------------------- edges

def crossings(t, v, level=0.0, edge="rise", t0=None, t1=None):
    """Times at which v crosses level, linearly interpolated.

    edge: 'rise' (v from <= level to > level), 'fall', or 'both'.
    Only crossings with t0 <= time <= t1 are kept.  Raises ValueError when
    there is none.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    lo, hi = _window(t0, t1)

    above = v > level
    step = np.diff(above.astype(np.int8))
    if edge == "rise":
        idx = np.nonzero(step == 1)[0]
    elif edge == "fall":
        idx = np.nonzero(step == -1)[0]
    else:
        idx = np.nonzero(step != 0)[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    tc = t[idx] + frac * (t[idx + 1] - t[idx])
    tc = tc[(tc >= lo) & (tc <= hi)]
    if tc.size == 0:
        raise ValueError(f"no {edge} crossing of level {level:g} in window "
                         f"[{lo:g}, {hi:g}] s (data {t[0]:g} to {t[-1]:g} s, "
                         f"v {v.min():g} to {v.max():g})")
    return tc


def _rises(t, v, level, t0, t1, need, what):
    r = crossings(t, v, level, "rise", t0, t1)
    if r.size < need:
        raise ValueError(f"{what}: {r.size} rising crossing(s) in the window, "
                         f"need at least {need}")
    return r


def frequency(t, v, level=0.0, t0=None, t1=None):
    """Frequency in Hz from the mean period of the rising crossings."""
    r = _rises(t, v, level, t0, t1, 2, "frequency")
    return (r.size - 1) / (r[-1] - r[0])


def duty_pct(t, v, level=0.0, t0=None, t1=None):
    """High-time share in % over the whole periods (rise to rise) in the window.

    Each period must hold exactly one falling crossing.
    """
    t, v = _waveform(t, v)
    r = _rises(t, v, level, t0, t1, 2, "duty_pct")
    try:
        f = crossings(t, v, level, "fall", r[0], r[-1])
    except ValueError:
        raise ValueError("duty_pct: no falling crossing between the first and "
                         "last rising crossing") from None
    k = np.searchsorted(r, f, side="right") - 1  # period holding each fall
    if f.size != r.size - 1 or not np.array_equal(k, np.arange(r.size - 1)):
        raise ValueError(f"duty_pct: {f.size} falling crossing(s) in "
                         f"{r.size - 1} period(s); expected one per period")
    return 100.0 * float(np.sum(f - r[:-1])) / (r[-1] - r[0])


def phase_lag_deg(t, a, b, level=0.0, t0=None, t1=None):
    """Mean phase in degrees, in [0, 360), by which b's rising crossings lag a's.

    Each rising crossing of b inside a whole period of a gives
    360 * (t_b - t_a,k) / (t_a,k+1 - t_a,k); the mean is the circular mean.
    a and b must have the same mean period (within 1 %) and one b edge per
    period of a.
    """
    t, a = _waveform(t, a, "a")
    _, b = _waveform(t, b, "b")
    ra = _rises(t, a, level, t0, t1, 2, "phase_lag_deg (a)")
    rb = _rises(t, b, level, t0, t1, 2, "phase_lag_deg (b)")
    pa = (ra[-1] - ra[0]) / (ra.size - 1)
    pb = (rb[-1] - rb[0]) / (rb.size - 1)
    if abs(pb - pa) > _PHASE_PERIOD_TOL * pa:
        raise ValueError(f"phase_lag_deg: periods differ ({pa:g} s, {pb:g} s)")
    rb = rb[(rb >= ra[0]) & (rb < ra[-1])]
    if rb.size != ra.size - 1:
        raise ValueError(f"phase_lag_deg: {rb.size} b edge(s) in "
                         f"{ra.size - 1} period(s) of a")
    k = np.searchsorted(ra, rb, side="right") - 1
    ph = 2 * np.pi * (rb - ra[k]) / (ra[k + 1] - ra[k])
    mean = math.degrees(math.atan2(np.mean(np.sin(ph)), np.mean(np.cos(ph))))
    mean %= 360.0
    return 0.0 if mean >= 360.0 else mean  # -1e-17 % 360 gives 360.0


def edge_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus it (s).

    On an exact tie the earlier feedback edge is taken.
    """
    r = _increasing(_vector(ref_edges, "ref_edges", 1), "ref_edges")
    f = _increasing(_vector(fb_edges, "fb_edges", 1), "fb_edges")
    j = np.searchsorted(f, r)  # f[j-1] < r <= f[j]
    after = f[np.minimum(j, f.size - 1)]
    before = f[np.maximum(j - 1, 0)]
    use_after = (j < f.size) & ((j == 0) | (after - r < r - before))
    return np.where(use_after, after, before) - r


def _line_fit_residual(edges):
    """Residual of edge time against index after the best straight line."""
    k = np.arange(edges.size, dtype=float)
    k -= k.mean()
    x = edges - edges.mean()
    slope = np.dot(k, x) / np.dot(k, k)
    return x - slope * k, slope


def tie(edges):
    """Time-interval error (s) of each edge: edge time minus the best
    straight-line fit of edge time against edge index.  Needs 3 edges."""
    e = _increasing(_vector(edges, "edges", 3), "edges")
    return _line_fit_residual(e)[0]


def pk_pk(x):
    """Peak-to-peak of x (max - min)."""
    a = _vector(x, "x", 1)
    return float(a.max() - a.min())


def spur_dbc(edges, f_offset, f_carrier, tol=5e-4, order=3):
    """Spur level in dBc at f_offset of a clock given by its rising-edge times.

    The record is cut to whole periods of f_offset (from the first edge to the
    last edge inside the largest whole number of periods).  Edge time against
    index is fitted jointly by a polynomial of the given order and the
    sinusoid at f_offset; the polynomial takes a frequency offset and a
    pull-in (a ramp of frequency) without leaking into the tone.  beta is the
    tone's peak phase deviation, 2*pi*f_carrier times its amplitude in
    seconds; the spur is 20*log10(beta/2) (narrow-band PM, one sideband).

    The clock must run at f_carrier: its mean frequency over the record
    (edges less one over the span) off f_carrier by more than tol (a
    fraction) raises, since the spur of a clock that is not locked is not
    the spur.  The record must span at least 4 periods of f_offset and
    f_offset must lie below half the carrier frequency.
    """
    e = _increasing(_vector(edges, "edges", 3), "edges")
    fo = _scalar(f_offset, "f_offset")
    fc = _scalar(f_carrier, "f_carrier")
    tol = _scalar(tol, "tol")
    if fo <= 0 or fc <= 0 or tol <= 0:
        raise ValueError(f"spur_dbc: f_offset {fo:g}, f_carrier {fc:g} and tol {tol:g} "
                         "must be positive")
    if int(order) != order or order < 1:
        raise ValueError(f"spur_dbc: order must be a whole number >= 1, got {order!r}")
    if fo >= fc / 2:
        raise ValueError(f"spur_dbc: f_offset {fo:g} Hz not below half the "
                         f"carrier ({fc:g} Hz)")

    # Cut to whole periods of the offset
    periods = math.floor((e[-1] - e[0]) * fo + 1e-6)
    if periods < 4:
        raise ValueError(f"spur_dbc: record of {e[-1] - e[0]:g} s holds "
                         f"{(e[-1] - e[0]) * fo:.2f} periods of {fo:g} Hz, need 4")
    half_edge = 0.5 / fc
    e = e[e <= e[0] + periods / fo + half_edge]

    # Check the carrier
    f_mean = (e.size - 1) / (e[-1] - e[0])
    if abs(f_mean / fc - 1) > tol:
        raise ValueError(f"spur_dbc: clock at {f_mean:.6g} Hz, "
                         f"{(f_mean / fc - 1) * 100:+.3f} % off {fc:g} Hz "
                         f"(at most {tol * 100:.3f} %)")

    # Fit the polynomial and the tone together
    x = np.linspace(-1.0, 1.0, e.size)
    w = 2 * np.pi * fo * (e - e[0])
    basis = np.column_stack([x ** p for p in range(int(order) + 1)]
                            + [np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, e - e.mean(), rcond=None)
    beta = 2 * np.pi * fc * math.hypot(coef[-2], coef[-1])
    if not beta > 0:
        raise ValueError("spur_dbc: no phase modulation at f_offset")
    return 20.0 * math.log10(beta / 2.0)


# ---------------------------------------------------------------- step response

def step_peak(errors):
    """Overshoot of a phase-step response: the largest |error| after the
    first sign change of errors (one edge error a reference cycle, from the
    first cycle after the step, measured from the loop's locked offset).
    0.0 when the sign never changes (no overshoot).  Raises when that
    largest |error| is the record's last value (the peak may lie beyond)."""
    e = _vector(errors, "errors", 2)
    if e[0] == 0:
        raise ValueError("step_peak: the first error after the step is zero")
    flipped = np.nonzero(np.sign(e) == -np.sign(e[0]))[0]
    if flipped.size == 0:
        return 0.0
    after = np.abs(e[flipped[0]:])
    if int(np.argmax(after)) == after.size - 1:
        raise ValueError(f"step_peak: the overshoot still grows at the record's end "
                         f"({after[-1]:g})")
    return float(after.max())


def step_peak_cycle(errors):
    """Index (cycles after the step) of step_peak's largest |error| after the first sign
    change; raises when the sign never changes or the peak is the record's last value."""
    e = _vector(errors, "errors", 2)
    if e[0] == 0:
        raise ValueError("step_peak_cycle: the first error after the step is zero")
    flipped = np.nonzero(np.sign(e) == -np.sign(e[0]))[0]
    if flipped.size == 0:
        raise ValueError("step_peak_cycle: the response never changes sign")
    k = int(flipped[0] + np.argmax(np.abs(e[flipped[0]:])))
    if k == e.size - 1:
        raise ValueError(f"step_peak_cycle: the overshoot still grows at the record's end "
                         f"({e[k]:g})")
    return k


def settling_cycles(errors, threshold):
    """Settling time of a phase-step response, in reference periods after
    the step: where |error| first falls within threshold, linearly
    interpolated in |error| between the cycle before and the cycle after.
    errors as for step_peak (index 0 at the step, time 0).  Raises when
    the first error is already inside the threshold, or when no error of
    the record comes inside it."""
    e = np.abs(_vector(errors, "errors", 2))
    thr = _scalar(threshold, "threshold")
    if thr <= 0:
        raise ValueError(f"settling_cycles: threshold must be positive, got {thr:g}")
    if e[0] <= thr:
        raise ValueError(f"settling_cycles: the first error ({e[0]:g}) is inside the "
                         f"threshold ({thr:g}); the step is too small to judge")
    inside = np.nonzero(e <= thr)[0]
    if inside.size == 0:
        raise ValueError(f"settling_cycles: not within {thr:g} in {e.size} cycles")
    k = int(inside[0]) - 1
    return k + (e[k] - thr) / (e[k] - e[k + 1])


def step_model_error_pct(measured, model, threshold):
    """Larger relative error (%) of the model's peak (step_peak) and
    settling time (settling_cycles) against the measured response.  Raises
    when the measured response has no overshoot to compare with."""
    peak_m = step_peak(measured)
    if peak_m == 0:
        raise ValueError("step_model_error_pct: the measured response has no "
                         "overshoot to compare the model's with")
    peak_x = step_peak(model)
    settle_m = settling_cycles(measured, threshold)
    settle_x = settling_cycles(model, threshold)
    return 100.0 * max(abs(peak_x - peak_m) / peak_m,
                       abs(settle_x - settle_m) / settle_m)


# ---------------------------------------------------------------- power

def _interp_window(t, y, lo, hi):
    """Samples of y on [lo, hi], with linearly interpolated end points."""
    inside = (t > lo) & (t < hi)
    ts = np.concatenate(([lo], t[inside], [hi]))
    ys = np.concatenate(([np.interp(lo, t, y)], y[inside],
                         [np.interp(hi, t, y)]))
    return ts, ys


def _trapz(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def average_power_w(t, i_supply, vdd, t0=None, t1=None):
    """Mean power (W) drawn from a supply of voltage vdd over [t0, t1].

    P = vdd * |integral of i dt| / (t1 - t0), trapezoid rule on the
    simulator's own (non-uniform) time points.  ngspice's current of a
    supplying source is negative (into its + node); either sign is accepted.
    Raises when the current takes the minority sign over more than half of
    the window or its minority-sign charge exceeds 20 % of the majority-sign
    charge (a garbled probe, not a supply current); for a current of one sign
    P equals the time average of vdd*|i|.
    """
    t, i = _waveform(t, i_supply, "i_supply")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd:g}")
    lo = t[0] if t0 is None else _scalar(t0, "t0")
    hi = t[-1] if t1 is None else _scalar(t1, "t1")
    if not lo < hi:
        raise ValueError(f"empty window: t0 = {t0!r}, t1 = {t1!r}")
    if lo < t[0] or hi > t[-1]:
        raise ValueError(f"window [{lo:g}, {hi:g}] s outside the data "
                         f"[{t[0]:g}, {t[-1]:g}] s")
    ts, ys = _interp_window(t, i, lo, hi)
    q = _trapz(ys, ts)
    # Charge and time of each sign, with zero crossings inside a step split
    # by linear interpolation.
    pos = np.maximum(ys, 0.0)
    neg = np.maximum(-ys, 0.0)
    qp = _trapz(pos, ts)
    qn = _trapz(neg, ts)
    if qp == 0.0 and qn == 0.0:
        raise ValueError("average_power_w: supply current is zero")
    s = np.sign(ys)
    dt = np.diff(ts)
    tp = float(np.sum(dt * ((s[:-1] > 0) + (s[1:] > 0)) / 2.0))
    tn = float(np.sum(dt * ((s[:-1] < 0) + (s[1:] < 0)) / 2.0))
    q_maj, q_min = (qp, qn) if qp >= qn else (qn, qp)
    t_min = tn if qp >= qn else tp
    if q_min > _POWER_MINORITY_CHARGE * q_maj or \
            t_min > _POWER_MINORITY_TIME * (hi - lo):
        raise ValueError(f"average_power_w: current changes sign (charge "
                         f"+{qp:g} C / -{qn:g} C, minority sign over "
                         f"{100 * t_min / (hi - lo):.0f} % of the window); "
                         "garbled supply probe")
    return vdd * abs(q) / (hi - lo)


# ---------------------------------------------------------------- pump charge table

# A table shorter than this has no mean slope worth comparing against.
_LINEARITY_MIN_POINTS = 5


def charge_linearity(errors, charges, span):
    """Local gain of a PFD and pump's charge table against its mean gain.

    errors: edge errors (s, ref ahead of fb positive), strictly increasing;
    charges: the net charge a cycle (C) at each.  The local slope is taken
    over every pair of points exactly span apart; the mean slope is the
    least-squares slope of the whole table.  Returns a dict: slope (C/s),
    local (the local slopes), at (each pair's lower error), departure_pct
    (the largest |local - slope| / slope, %) and worst_at (that pair's
    lower error).  Raises when the table has fewer than five points or no
    two pairs span apart, or when its mean slope is not positive (the pump
    would push the loop away from lock)."""
    e = _increasing(_vector(errors, "errors", _LINEARITY_MIN_POINTS), "errors")
    q = _vector(charges, "charges", _LINEARITY_MIN_POINTS)
    if q.size != e.size:
        raise ValueError(f"charges: {q.size} values against {e.size} errors")
    span = _scalar(span, "span")
    if span <= 0:
        raise ValueError(f"span must be positive, got {span:g}")

    # Pair the points span apart
    lower, upper = [], []
    for k, x in enumerate(e):
        j = int(np.argmin(np.abs(e - (x + span))))
        if abs(e[j] - x - span) <= 1e-3 * span:
            lower.append(k)
            upper.append(j)
    if len(lower) < 2:
        raise ValueError(f"charge_linearity: {len(lower)} pair(s) of points {span:g} s "
                         "apart, need at least 2")
    lower, upper = np.array(lower), np.array(upper)

    # Mean slope by least squares
    de = e - e.mean()
    slope = float(np.sum(de * (q - q.mean())) / np.sum(de * de))
    if not slope > 0:
        raise ValueError(f"charge_linearity: mean slope {slope:g} C/s is not positive")

    # Largest departure of a local slope
    local = (q[upper] - q[lower]) / (e[upper] - e[lower])
    off = np.abs(local - slope)
    k = int(np.argmax(off))
    return {"slope": slope, "local": local, "at": e[lower],
            "departure_pct": 100.0 * float(off[k]) / slope, "worst_at": float(e[lower[k]])}


# ---------------------------------------------------------------- worst

def worst(values, sense="max"):
    """The worst of values: 'max' (largest), 'min' (smallest) or 'absmax'
    (the value of largest magnitude, sign kept)."""
    if sense not in ("max", "min", "absmax"):
        raise ValueError(f"sense must be 'max', 'min' or 'absmax', got "
                         f"{sense!r}")
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"values: not a sequence: {values!r}") from None
    a = _vector(values, "values", 1)
    if sense == "max":
        return float(a.max())
    if sense == "min":
        return float(a.min())
    return float(a[int(np.argmax(np.abs(a)))])
