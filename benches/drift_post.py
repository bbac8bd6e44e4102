"""Post script of the drift bench: does a held band still reach its target after drift?

benches/drift.sp writes drift_pts.txt into $SIGNOFF_DIR:
    ext code vctrl_v f_hz        header
    <ext> <code> <vctrl> <f>     a timed point (ext 0 = -40 C, 1.89 V; ext 1 = 125 C, 1.71 V)
    lock <ext> <target_mhz> <code>   the code chosen at ext for a target (slowest reaching it at vdd/2)
For each lock (ext X, target, code c), the other extreme Y holds the points of c at 0.4 V,
vdd_Y/2 and vdd_Y - 0.4 V. The vctrl that gives the target there is found piecewise linearly
through them (extrapolated from the end segment outside), and its margin is its distance from
the nearer window end (negative when outside the window).
Figures: drift_margin_v (the smallest margin of the four cases); each case is printed as a line
without '='. The choice of each code is checked against the vdd/2 points of its extreme. The
script exits non-zero when the file is missing or garbled, or a point is missing.
"""

import os
import sys

VDD = {0: 1.89, 1: 1.71}     # supply at each extreme (as in benches/drift.sp)
TEMP = {0: -40, 1: 125}
MARGIN_V = 0.4               # window: 0.4 ... vdd - 0.4 V
TOL_V = 0.01


def read(path):
    """(points {(ext, code): [(vctrl, f)]}, locks [(ext, target_mhz, code)])."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from None
    if not lines or lines[0] != ["ext", "code", "vctrl_v", "f_hz"]:
        raise ValueError(f"{path}: header must be 'ext code vctrl_v f_hz'")
    pts, locks = {}, []
    for n, f in enumerate(lines[1:], start=2):
        try:
            if f[0] == "lock":
                if len(f) != 4:
                    raise ValueError
                ext, tgt, code = int(f[1]), float(f[2]), int(f[3])
                if ext not in VDD or not 0 <= code < 16 or tgt <= 0:
                    raise ValueError
                locks.append((ext, tgt, code))
                continue
            if len(f) != 4:
                raise ValueError
            ext, code, vc, fr = int(f[0]), int(f[1]), float(f[2]), float(f[3])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{n}: garbled line {' '.join(f)!r}") from None
        if ext not in VDD or not 0 <= code < 16 or not 0 < fr < 1e11 or not 0 <= vc <= 2:
            raise ValueError(f"{path}:{n}: value out of range in {' '.join(f)!r}")
        pts.setdefault((ext, code), []).append((vc, fr))
    if len(locks) != 4:
        raise ValueError(f"{path}: {len(locks)} lock lines, need 4")
    return pts, locks


def _at(points, v, what):
    hits = [f for vc, f in points if abs(vc - v) <= TOL_V]
    if len(hits) != 1:
        raise ValueError(f"{what}: {len(hits)} points at vctrl = {v:.3f} V, need one")
    return hits[0]


def needed_vctrl(curve, target_hz):
    """vctrl giving target_hz on a rising 3-point curve [(v, f)], extrapolated at the ends."""
    (v0, f0), (v1, f1), (v2, f2) = curve
    if not f0 < f1 < f2:
        raise ValueError(f"frequency does not rise with vctrl: {f0:.4g}, {f1:.4g}, {f2:.4g} Hz")
    if target_hz <= f1:
        (va, fa), (vb, fb) = (v0, f0), (v1, f1)
    else:
        (va, fa), (vb, fb) = (v1, f1), (v2, f2)
    return va + (target_hz - fa) * (vb - va) / (fb - fa)


def cases(pts, locks):
    """[(ext_lock, target_mhz, code, vneed, margin)] for every lock."""
    out = []
    for ext, tgt, code in locks:
        # the choice must be the slowest code reaching the target at vdd/2 at its own extreme
        fmid = {c: _at(pts.get((ext, c), []), VDD[ext] / 2, f"ext {ext} code {c}")
                for c in range(16)}
        above = [c for c in range(16) if fmid[c] >= tgt * 1e6]
        best = max(above) if above else 0
        if best != code:
            raise ValueError(f"ext {ext}, {tgt:g} MHz: deck chose code {code}, the rule gives {best}")
        other = 1 - ext
        vdd = VDD[other]
        p = pts.get((other, code), [])
        curve = [(v, _at(p, v, f"ext {other} code {code}"))
                 for v in (MARGIN_V, vdd / 2, vdd - MARGIN_V)]
        vneed = needed_vctrl(curve, tgt * 1e6)
        margin = min(vneed - MARGIN_V, vdd - MARGIN_V - vneed)
        out.append((ext, tgt, code, vneed, margin))
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit("drift_post: SIGNOFF_DIR must be set")
    pts, locks = read(os.path.join(run_dir, "drift_pts.txt"))
    res = cases(pts, locks)
    for ext, tgt, code, vneed, margin in res:
        o = 1 - ext
        print(f"drift: {tgt:g} MHz, code {code} chosen at {TEMP[ext]} C / {VDD[ext]} V, needs "
              f"{vneed:.3f} V at {TEMP[o]} C / {VDD[o]} V (window 0.4 ... {VDD[o] - 0.4:.2f} V), "
              f"margin {margin:+.3f} V")
    print(f"drift_margin_v = {min(r[4] for r in res):.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"drift_post: {exc}", file=sys.stderr)
        sys.exit(1)
