"""Post script of the div bench: input cycles per fb cycle, highest good frequency, power.

Reads the div_n<N>_f<MHz>.txt files that benches/div.sp writes into $SIGNOFF_DIR and prints
    wrong_counts   = cases (N, f) whose count of input cycles per fb cycle is not N in every one
                     of COUNTED fb cycles after SETTLE input cycles (too few fb edges: wrong)
    fmax_mhz       = highest grid frequency at which every N counts right, and every lower grid
                     frequency too (the grid is read from the lowest frequency up, and the deck
                     leaves out the frequencies above the first one that fails)
    power_mw       = div supply power at N = 8, 800 MHz, over whole fb cycles
    dummy_power_mw = div_dummy supply power in the same case
It exits non-zero when a file is missing or garbled, or when no grid frequency counts right.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import meas  # noqa: E402

NS = (5, 6, 7, 8)
COUNT_MHZ = {n: (n * 100, n * 115) for n in NS}   # N x 100 MHz and +15 % (acquisition overshoot)
GRID_MHZ = (900, 1000, 1100, 1200, 1300)          # fmax grid, every N
SETTLE = 2         # input cycles left out at the start (output stage leaving its operating point)
COUNTED = 5        # fb cycles counted in each case
POWER_CASE = (8, 800)


def cycle_counts(t, ck, fb, level, t_settle, cycles):
    """Input rising edges in (fb_k, fb_k+1] for the first `cycles` fb periods after t_settle.

    Returns a list of `cycles` integers, or None when fb has fewer than cycles + 1 rising edges
    after t_settle (a case that does not divide at all). Raises ValueError on garbled input or
    when the clock has no rising edge (the case did not run).
    """
    if cycles < 1:
        raise ValueError("cycles must be >= 1")
    ck_edges = meas.crossings(t, ck, level, "rise")
    if len(ck_edges) < 2:
        raise ValueError("input clock has fewer than 2 rising edges")
    fb = np.asarray(fb, dtype=float)
    if fb.shape != np.shape(t) or not np.all(np.isfinite(fb)):
        raise ValueError("fb: not a finite waveform on the time vector")
    above = fb > level
    if not np.any(np.diff(above.astype(np.int8)) == 1):
        return None                                  # fb never rises: the case did not divide
    fb_edges = [e for e in meas.crossings(t, fb, level, "rise") if e > t_settle]
    if len(fb_edges) < cycles + 1:
        return None
    counts = []
    for a, b in zip(fb_edges[:cycles], fb_edges[1:cycles + 1]):
        counts.append(sum(1 for e in ck_edges if a < e <= b))
    return counts


def case_right(counts, n):
    """A case counts right when every counted fb cycle holds exactly n input cycles."""
    return counts is not None and len(counts) > 0 and all(c == n for c in counts)


def fmax_mhz(right, grid, ns):
    """Highest grid frequency f such that every N is right at every grid frequency <= f.

    right is a mapping (n, f_mhz) -> bool, or a function of (n, f_mhz) that returns it. The grid
    is read from its lowest frequency up and reading stops at the first frequency where an N is
    wrong, so cases above it may be absent. Raises ValueError when a case that is needed is
    missing, or when even the lowest grid frequency fails.
    """
    if callable(right):
        judge = right
    else:
        def judge(n, f):
            if (n, f) not in right:
                raise ValueError(f"no result for N = {n} at {f} MHz")
            return right[(n, f)]
    best = None
    for f in sorted(grid):
        # Judge every N at the point, not up to the first wrong one: each must be there.
        if all([judge(n, f) for n in ns]):
            best = f
        else:
            break
    if best is None:
        raise ValueError(f"no grid frequency counts right (lowest {min(grid)} MHz)")
    return best


def load_case(folder, n, f_mhz):
    path = os.path.join(folder, f"div_n{n}_f{f_mhz}.txt")
    w = meas.read_wrdata(path)
    for key in ("v(ckp)", "v(fb)"):
        if key not in w:
            raise ValueError(f"{path}: no {key}")
    return w


def judge_case(folder, n, f, level):
    """Count one case's file; print its counts; True when it counts right."""
    w = load_case(folder, n, f)
    counts = cycle_counts(w["time"], w["v(ckp)"], w["v(fb)"], level, SETTLE / (f * 1e6), COUNTED)
    ok = case_right(counts, n)
    print(f"* N = {n} at {f} MHz: counts {counts}{'' if ok else ' (wrong)'}")
    return ok


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    level = vdd / 2

    # count cases
    wrong = 0
    for n in NS:
        for f in COUNT_MHZ[n]:
            if not judge_case(folder, n, f, level):
                wrong += 1

    # grid, lowest frequency first
    fmax = fmax_mhz(lambda n, f: judge_case(folder, n, f, level), GRID_MHZ, NS)

    # power over four whole fb cycles
    n, f = POWER_CASE
    w = load_case(folder, n, f)
    fb_edges = [e for e in meas.crossings(w["time"], w["v(fb)"], level, "rise")
                if e > SETTLE / (f * 1e6)]
    if len(fb_edges) < 5:
        raise ValueError(f"power case N = {n} at {f} MHz: fewer than 5 fb edges")
    t0, t1 = fb_edges[0], fb_edges[4]
    p_div = meas.average_power_w(w["time"], w["i(vdiv)"], vdd, t0, t1)
    p_dum = meas.average_power_w(w["time"], w["i(vdum)"], vdd, t0, t1)

    print(f"wrong_counts = {wrong}")
    print(f"fmax_mhz = {fmax}")
    print(f"power_mw = {p_div * 1e3:.4f}")
    print(f"dummy_power_mw = {p_dum * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as exc:
        print(f"div_count: {exc}", file=sys.stderr)
        sys.exit(1)
