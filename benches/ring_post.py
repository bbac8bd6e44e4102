"""Ring bench post script: band table to range, overlap, gain and lock-point figures.

benches/ring.sp writes ring_pts.txt into $SIGNOFF_DIR: a header line "code vctrl_v f_hz", then
one line a point, for codes 0...15 at five or more control voltages from 0.4 to vdd - 0.4 V,
vdd/2 among them (vdd from SIGNOFF_VDD).
Figures (MHz, V, MHz/V, %):
    f_low_mhz              code 15 at the bottom of the window (0.4 V)
    f_high_mhz             code 0 at the top of the window (vdd - 0.4 V)
    overlap_pct            worst adjacent pair: (f_top(k+1) - f_bottom(k)) as % of the narrower
                           band's span (span = f_top - f_bottom)
    kv_end_min_mhz_per_v   smallest tuning gain over all bands, taken as the secant over each
                           outer half of the window (0.4 ... vdd/2 and vdd/2 ... vdd - 0.4)
    kv_half_ratio_min      smallest ratio, over all bands, of the upper half's secant gain to
                           the lower half's
    band_T, f_T_mid_mhz, vctrl_T_v, kv_T_mhz_per_v, pos_T_pct, kv_per_f_T
                           for T = 800, 700, 600, 500 MHz: the slowest band reaching T at vdd/2,
                           its frequency there, the control voltage that gives T in it
                           (piecewise linear between the points, extrapolated from the end
                           segment when outside), the gain of that segment, the position in the
                           window in % (0 = 0.4 V, 100 = vdd - 0.4 V), and the gain over T (1/V)
    kv_per_f_spread        largest over smallest kv_per_f_T of the four targets
Each band's points and half gains are printed as a table (lines without '='). The script exits
non-zero when the file is missing or garbled, a code or a window point is missing, a band has
fewer than five points in the window, or a band does not rise with vctrl.
"""

import os
import sys

WINDOW_MARGIN_V = 0.4   # the control window is 0.4 ... vdd - 0.4 V
POINT_TOL_V = 0.01      # a point counts as a window end or the middle within this
MIN_POINTS = 5
N_CODES = 16
TARGETS_MHZ = (800.0, 700.0, 600.0, 500.0)


def read_points(path):
    """Return {code: [(vctrl_v, f_hz), ...] sorted by vctrl} from a ring_pts.txt file."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from None
    if not lines or lines[0] != ["code", "vctrl_v", "f_hz"]:
        raise ValueError(f"{path}: header must be 'code vctrl_v f_hz'")
    table = {}
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}:{n}: {len(fields)} fields, need 3")
        try:
            code_f, vc, f = (float(x) for x in fields)
        except ValueError:
            raise ValueError(f"{path}:{n}: non-numeric field in {fields}") from None
        if code_f != int(code_f) or not 0 <= code_f < N_CODES:
            raise ValueError(f"{path}:{n}: bad code {fields[0]!r}")
        if not (vc == vc and f == f) or f <= 0 or f == float("inf") or abs(vc) > 10:
            raise ValueError(f"{path}:{n}: bad vctrl or frequency in {fields}")
        table.setdefault(int(code_f), []).append((vc, f))
    missing = [c for c in range(N_CODES) if c not in table]
    if missing:
        raise ValueError(f"{path}: codes {missing} missing")
    for c in table:
        table[c].sort()
    return table


def _at(points, v, what):
    """Frequency of the point at vctrl = v (within POINT_TOL_V)."""
    hits = [f for vc, f in points if abs(vc - v) <= POINT_TOL_V]
    if len(hits) != 1:
        raise ValueError(f"{what}: {len(hits)} points at vctrl = {v:.3f} V, need one")
    return hits[0]


def window(vdd):
    """(bottom, middle, top) of the control window in V."""
    return WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V


def band_curves(table, vdd):
    """{code: [(vctrl_v, f_hz), ...]} inside the window; each band must rise with vctrl."""
    v_lo, v_mid, v_hi = window(vdd)
    out = {}
    for c in range(N_CODES):
        for v in (v_lo, v_mid, v_hi):
            _at(table[c], v, f"code {c}")
        pts = [(v, f) for v, f in table[c] if v_lo - POINT_TOL_V <= v <= v_hi + POINT_TOL_V]
        if len(pts) < MIN_POINTS:
            raise ValueError(f"code {c}: {len(pts)} points in the window, need {MIN_POINTS}")
        for (va, fa), (vb, fb) in zip(pts, pts[1:]):
            if not (vb > va and fb > fa):
                raise ValueError(f"code {c}: frequency does not rise with vctrl "
                                 f"({fa:.4g} Hz at {va:.3f} V, {fb:.4g} Hz at {vb:.3f} V)")
        out[c] = pts
    return out


def span(curve):
    """(f_bottom, f_top) of a band in Hz."""
    return curve[0][1], curve[-1][1]


def overlap_pct(curves):
    """Worst adjacent-band overlap in % of the narrower span (code k+1 is the slower band)."""
    worst = None
    for c in range(N_CODES - 1):
        lo_k, hi_k = span(curves[c])
        lo_n, hi_n = span(curves[c + 1])
        if not (lo_n < lo_k and hi_n < hi_k):
            raise ValueError(f"codes {c} and {c + 1}: band {c + 1} is not the slower one")
        narrow = min(hi_k - lo_k, hi_n - lo_n)
        pct = 100.0 * (hi_n - lo_k) / narrow
        worst = pct if worst is None else min(worst, pct)
    return worst


def secant_gains(curve, vdd):
    """(Kv over the lower half, Kv over the upper half) in MHz/V."""
    v_lo, v_mid, v_hi = window(vdd)
    f_lo, f_mid, f_hi = (_at(curve, v, "band") for v in (v_lo, v_mid, v_hi))
    return ((f_mid - f_lo) / (v_mid - v_lo) / 1e6, (f_hi - f_mid) / (v_hi - v_mid) / 1e6)


def lock_point(curves, target_mhz, vdd):
    """(band, f_mid_mhz, vctrl_v, kv_mhz_per_v, pos_pct) for a target frequency."""
    v_lo, v_mid, v_hi = window(vdd)
    # pick the band as the logic does: the slowest band reaching the target at vdd/2
    mids = {c: _at(curves[c], v_mid, f"code {c}") for c in range(N_CODES)}
    above = [c for c in range(N_CODES) if mids[c] / 1e6 >= target_mhz]
    band = max(above) if above else 0
    pts = curves[band]
    ft = target_mhz * 1e6

    # find the segment holding the target (the end segments extrapolate)
    seg = len(pts) - 2
    for k in range(len(pts) - 1):
        if ft <= pts[k + 1][1]:
            seg = k
            break
    (va, fa), (vb, fb) = pts[seg], pts[seg + 1]
    kv = (fb - fa) / (vb - va)
    vctrl = va + (ft - fa) / kv
    pos = 100.0 * (vctrl - v_lo) / (v_hi - v_lo)
    return band, mids[band] / 1e6, vctrl, kv / 1e6, pos


def figures(table, vdd):
    """All figures as an ordered list of (name, value), plus the curves and half gains."""
    curves = band_curves(table, vdd)
    gains = {c: secant_gains(curves[c], vdd) for c in range(N_CODES)}
    figs = [
        ("f_low_mhz", span(curves[N_CODES - 1])[0] / 1e6),
        ("f_high_mhz", span(curves[0])[1] / 1e6),
        ("overlap_pct", overlap_pct(curves)),
        ("kv_end_min_mhz_per_v", min(min(g) for g in gains.values())),
        ("kv_half_ratio_min", min(up / low for low, up in gains.values())),
    ]
    per_f = []
    for target in TARGETS_MHZ:
        band, f_mid, vctrl, kv, pos = lock_point(curves, target, vdd)
        t = int(target)
        per_f.append(kv / target)
        figs += [(f"band_{t}", band), (f"f_{t}_mid_mhz", f_mid), (f"vctrl_{t}_v", vctrl),
                 (f"kv_{t}_mhz_per_v", kv), (f"pos_{t}_pct", pos), (f"kv_per_f_{t}", kv / target)]
    figs.append(("kv_per_f_spread", max(per_f) / min(per_f)))
    return figs, curves, gains


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd_s = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd_s:
        raise SystemExit("ring_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_s)
    print(f"ring_post: reading {run_dir}/ring_pts.txt, vdd {vdd} V")
    table = read_points(os.path.join(run_dir, "ring_pts.txt"))
    figs, curves, gains = figures(table, vdd)
    print("ring bands (schematic): f at each control point (MHz), then Kv lower/upper half "
          "(MHz/V) and their ratio")
    for c in range(N_CODES):
        fs = " ".join(f"{f / 1e6:7.1f}" for _, f in curves[c])
        low, up = gains[c]
        print(f"  band {c:2d}: {fs}   {low:6.1f} {up:6.1f} {up / low:5.2f}")
    for name, value in figs:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"ring_post: {exc}", file=sys.stderr)
        sys.exit(1)
