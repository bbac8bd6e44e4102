"""Post script of the ring bench: band table to figures.

benches/ring.sp writes ring_pts.txt into $SIGNOFF_DIR: a header line "code vctrl_v f_hz", then
one line a point, for codes 0...15 at vctrl = 0.4, vdd/2 and vdd - 0.4 V (vdd from SIGNOFF_VDD).
Figures (MHz, V, MHz/V, %):
    f_low_mhz              code 15 at the bottom of the window (0.4 V)
    f_high_mhz             code 0 at the top of the window (vdd - 0.4 V)
    overlap_pct            worst adjacent pair: (f_top(k+1) - f_bottom(k)) as % of the narrower
                           band's span (span = f_top - f_bottom)
    kv_end_min_mhz_per_v   smallest tuning gain over all bands, taken as the secant over each
                           outer half of the window (0.4 ... vdd/2 and vdd/2 ... vdd - 0.4)
    band_800, f_800_mid_mhz, vctrl_800_v, kv_800_mhz_per_v, pos_800_pct
                           the slowest band reaching 800 MHz at vdd/2, its frequency there, the control
                           voltage that gives 800 MHz in it (piecewise linear between the three
                           points, extrapolated from the end segment when outside), the gain of
                           that segment, and the position in the window in % (0 = 0.4 V,
                           100 = vdd - 0.4 V)
    band_500, ...          the same for 500 MHz
Each band's two secant gains are printed as a table (lines without '='). The script exits
non-zero when the file is missing or garbled, a code or a window point is missing, or a band
does not rise with vctrl.
"""

import os
import sys

WINDOW_MARGIN_V = 0.4   # the control window is 0.4 ... vdd - 0.4 V
POINT_TOL_V = 0.01      # a point counts as a window end or the middle within this
N_CODES = 16
TARGETS_MHZ = (800.0, 500.0)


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


def band_curves(table, vdd):
    """{code: (v_lo, v_mid, v_hi, f_lo, f_mid, f_hi)}; each band must rise with vctrl."""
    v_lo, v_hi = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    v_mid = vdd / 2
    out = {}
    for c in range(N_CODES):
        f_lo = _at(table[c], v_lo, f"code {c}")
        f_mid = _at(table[c], v_mid, f"code {c}")
        f_hi = _at(table[c], v_hi, f"code {c}")
        if not f_lo < f_mid < f_hi:
            raise ValueError(f"code {c}: frequency does not rise with vctrl "
                             f"({f_lo:.4g}, {f_mid:.4g}, {f_hi:.4g} Hz)")
        out[c] = (v_lo, v_mid, v_hi, f_lo, f_mid, f_hi)
    return out


def overlap_pct(curves):
    """Worst adjacent-band overlap in % of the narrower span (code k+1 is the slower band)."""
    worst = None
    for c in range(N_CODES - 1):
        lo_k, hi_k = curves[c][3], curves[c][5]
        lo_n, hi_n = curves[c + 1][3], curves[c + 1][5]
        if not (lo_n < lo_k and hi_n < hi_k):
            raise ValueError(f"codes {c} and {c + 1}: band {c + 1} is not the slower one")
        narrow = min(hi_k - lo_k, hi_n - lo_n)
        pct = 100.0 * (hi_n - lo_k) / narrow
        worst = pct if worst is None else min(worst, pct)
    return worst


def secant_gains(curve):
    """(Kv over the lower half, Kv over the upper half) in MHz/V."""
    v_lo, v_mid, v_hi, f_lo, f_mid, f_hi = curve
    return ((f_mid - f_lo) / (v_mid - v_lo) / 1e6, (f_hi - f_mid) / (v_hi - v_mid) / 1e6)


def lock_point(curves, target_mhz):
    """(band, f_mid_mhz, vctrl_v, kv_mhz_per_v, pos_pct) for a target frequency."""
    # the slowest band that reaches the target at vdd/2: the lock point then lies in the
    # lower, steeper half of the concave tuning curve
    above = [c for c in range(N_CODES) if curves[c][4] / 1e6 >= target_mhz]
    band = max(above) if above else 0
    v_lo, v_mid, v_hi, f_lo, f_mid, f_hi = curves[band]
    ft = target_mhz * 1e6
    # segment: lower half if the target is below the middle point, else upper half
    if ft <= f_mid:
        (va, fa), (vb, fb) = (v_lo, f_lo), (v_mid, f_mid)
    else:
        (va, fa), (vb, fb) = (v_mid, f_mid), (v_hi, f_hi)
    kv = (fb - fa) / (vb - va)
    vctrl = va + (ft - fa) / kv
    pos = 100.0 * (vctrl - v_lo) / (v_hi - v_lo)
    return band, f_mid / 1e6, vctrl, kv / 1e6, pos


def figures(table, vdd):
    """All figures as an ordered list of (name, value), plus the per-band gain table."""
    curves = band_curves(table, vdd)
    gains = {c: secant_gains(curves[c]) for c in range(N_CODES)}
    figs = [
        ("f_low_mhz", curves[N_CODES - 1][3] / 1e6),
        ("f_high_mhz", curves[0][5] / 1e6),
        ("overlap_pct", overlap_pct(curves)),
        ("kv_end_min_mhz_per_v", min(min(g) for g in gains.values())),
    ]
    for target in TARGETS_MHZ:
        band, f_mid, vctrl, kv, pos = lock_point(curves, target)
        t = int(target)
        figs += [(f"band_{t}", band), (f"f_{t}_mid_mhz", f_mid), (f"vctrl_{t}_v", vctrl),
                 (f"kv_{t}_mhz_per_v", kv), (f"pos_{t}_pct", pos)]
    return figs, curves, gains


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd_s = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd_s:
        raise SystemExit("ring_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_s)
    table = read_points(os.path.join(run_dir, "ring_pts.txt"))
    figs, curves, gains = figures(table, vdd)
    print("ring bands (schematic): code  f_bottom  f_mid  f_top (MHz)  Kv lower/upper half (MHz/V)")
    for c in range(N_CODES):
        cv = curves[c]
        print(f"  band {c:2d}: {cv[3] / 1e6:8.1f} {cv[4] / 1e6:8.1f} {cv[5] / 1e6:8.1f}"
              f"   {gains[c][0]:6.1f} {gains[c][1]:6.1f}")
    for name, value in figs:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"ring_post: {exc}", file=sys.stderr)
        sys.exit(1)
