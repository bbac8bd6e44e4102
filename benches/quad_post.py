"""Post script of the quad and quadtrim benches: quadrature error from their waveform files.

The quadrature error is the I-to-Q phase minus 90 degrees: the mean lag of Q's crossings behind
I's, over rising and falling crossings alike (so a duty-cycle error of the taps does not enter),
at the ring taps (differential crossings of o0 and o90) and at the pins (clk_i, clk_q at vdd/2).

quad (benches/quad.sp writes quad_800.txt and quad_500.txt into $SIGNOFF_DIR), for each band:
    error_off_deg   taps, correction off: the OFF_NS before quad_en's last rise
    error_deg       taps, correction on: the last ON_NS of the run
    pin_error_deg   pins, the last ON_NS of the run
Each file holds v(quad_en): its last rise at vdd/2 is where the correction starts; it must be low
for the OFF_NS before and high after, and the file must go on for at least SETTLE_NS after it.
quadtrim (benches/quadtrim.sp writes trim_base.txt, trim_l12.txt, trim_l34.txt), each run off
then on as above; a known load on stages 1-2 (l12) or 3-4 (l34) shifts the error by
    shift_off = err_off(load) - err_off(base), shift_on = err_on(load) - err_on(base)
and the loop removes 100 * (1 - shift_on / shift_off) % of it:
    shift12_off_deg       the uncorrected shift of the stages 1-2 load (> 0: Q later)
    shift34_neg_off_deg   minus that of the stages 3-4 load (> 0: Q earlier)
    trim_removed_pct                   the smaller share of the two (a dead loop gives ~0,
                                       a reversed one < 0)
When either load shifts the error by less than MIN_SHIFT_DEG with the loop off, the shifts are
printed and trim_removed_pct is not. It exits non-zero when a file is missing or garbled, or a
window holds too few crossings.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import meas  # noqa: E402

OFF_NS = 15.0       # correction-off window, ending where quad_en rises
ON_NS = 40.0        # correction-on window at the end of the run
SETTLE_NS = {"800": 450.0, "500": 300.0, "trim": 450.0}   # least correction time, by run
MIN_SHIFT_DEG = 0.5   # a known load that shifts the error by less tests nothing


def quad_error_deg(t, i_sig, q_sig, level=0.0, t0=None, t1=None):
    """I-to-Q phase minus 90 degrees, mean of rising- and falling-crossing lags, in (-180, 180]."""
    lag_r = meas.phase_lag_deg(t, i_sig, q_sig, level, t0, t1)
    lag_f = meas.phase_lag_deg(t, 2 * level - np.asarray(i_sig, dtype=float),
                               2 * level - np.asarray(q_sig, dtype=float), level, t0, t1)
    # circular mean of the two lags, then minus 90
    ang = np.radians([lag_r, lag_f])
    lag = np.degrees(np.arctan2(np.mean(np.sin(ang)), np.mean(np.cos(ang))))
    err = (lag - 90.0 + 180.0) % 360.0 - 180.0
    return 180.0 if err == -180.0 else float(err)


def run_errors(path, vdd, settle_ns):
    """(error_off, error_on, pin_error_on) in degrees from one run's wrdata file, which must go
    on for settle_ns after the correction starts."""
    w = meas.read_wrdata(path)
    for key in ("o0d", "o90d", "v(clk_i)", "v(clk_q)", "v(quad_en)"):
        if key not in w:
            raise ValueError(f"{path}: no vector {key!r}; have {sorted(w)}")
    t = w["time"]
    t_end = t[-1]
    tq = correction_start(t, w["v(quad_en)"], vdd)
    if t_end - tq < 0.99 * settle_ns * 1e-9:
        raise ValueError(f"{path}: run ends {t_end - tq:g} s after quad_en rises, "
                         f"need {settle_ns} ns")
    off = quad_error_deg(t, w["o0d"], w["o90d"], 0.0, tq - OFF_NS * 1e-9, tq)
    on = quad_error_deg(t, w["o0d"], w["o90d"], 0.0, t_end - ON_NS * 1e-9, t_end)
    pin = quad_error_deg(t, w["v(clk_i)"], w["v(clk_q)"], vdd / 2,
                         t_end - ON_NS * 1e-9, t_end)
    return off, on, pin


def correction_start(t, quad_en, vdd):
    """Time of quad_en's last rise through vdd/2. quad_en must stay low for the OFF_NS before it
    and high from it to the end of the run."""
    t = np.asarray(t, dtype=float)
    en = np.asarray(quad_en, dtype=float)
    if en[-1] <= vdd / 2:
        raise ValueError("quad_en: low at the end of the run, the correction never ran")
    tq = float(meas.crossings(t, en, vdd / 2, "rise")[-1])
    before = (t >= tq - OFF_NS * 1e-9) & (t < tq)
    after = t > tq
    if t[0] > tq - OFF_NS * 1e-9 or np.any(en[before] > vdd / 2) or np.any(en[after] <= vdd / 2):
        raise ValueError(f"quad_en: not low for {OFF_NS} ns before its last rise at {tq:g} s "
                         f"and high after it")
    return tq


def removed_pct(base, loaded):
    """Share (%) of a load's error shift that the loop removes; base, loaded = (off, on)."""
    shift_off = loaded[0] - base[0]
    shift_on = loaded[1] - base[1]
    if abs(shift_off) < MIN_SHIFT_DEG:
        raise ValueError(f"the known load shifted the error by only {shift_off:.3f} degrees "
                         f"with the loop off (need {MIN_SHIFT_DEG})")
    return 100.0 * (1.0 - shift_on / shift_off), shift_off


def trim_figures(base, l12, l34):
    """(removed 1-2, removed 3-4, shift 1-2, shift 3-4, worst removed) from (off, on) pairs."""
    r12, s12 = removed_pct(base, l12)
    r34, s34 = removed_pct(base, l34)
    return r12, r34, s12, s34, min(r12, r34)


def vdd_from_env():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(v)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = vdd_from_env()
    quad = [os.path.join(run_dir, f"quad_{b}.txt") for b in ("800", "500")]
    trim = [os.path.join(run_dir, f"trim_{c}.txt") for c in ("base", "l12", "l34")]
    done = False
    if any(os.path.exists(p) for p in quad):
        for path, band in zip(quad, ("800", "500")):
            off, on, pin = run_errors(path, vdd, SETTLE_NS[band])
            print(f"band {band} MHz:")
            print(f"error_off_deg = {off:.4f}")
            print(f"error_deg = {on:.4f}")
            print(f"pin_error_deg = {pin:.4f}")
        done = True
    if any(os.path.exists(p) for p in trim):
        base, l12, l34 = (run_errors(p, vdd, SETTLE_NS["trim"])[:2] for p in trim)
        s12, s34 = l12[0] - base[0], l34[0] - base[0]
        print(f"trim base: off {base[0]:.4f}, on {base[1]:.4f} degrees")
        print(f"load 1-2: off {l12[0]:.4f}, on {l12[1]:.4f}; load 3-4: off {l34[0]:.4f}, "
              f"on {l34[1]:.4f} degrees")
        print(f"shift12_off_deg = {s12:.4f}")
        print(f"shift34_neg_off_deg = {-s34:.4f}")
        # A load that bites too little gives no share: its own rows show the shift, and the
        # share's row stays unmeasured (a failure), never a pass on a case that tests nothing.
        try:
            r12, r34, _, _, worst = trim_figures(base, l12, l34)
        except ValueError as exc:
            print(f"quad_post: no trim_removed_pct: {exc}", file=sys.stderr)
        else:
            print(f"removed 1-2: {r12:.1f} %, 3-4: {r34:.1f} %")
            print(f"trim_removed_pct = {worst:.2f}")
        done = True
    if not done:
        raise ValueError(f"{run_dir}: no quad_*.txt or trim_*.txt waveform file")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"quad_post: {exc}", file=sys.stderr)
        sys.exit(1)
