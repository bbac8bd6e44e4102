"""Band switch settling and bank plate levels of the ring, on a ring bench's own netlist.

    python3 tools/band_switch.py switch RUN_DIR OUT_DIR
    python3 tools/band_switch.py plates RUN_DIR OUT_DIR

RUN_DIR is a ring bench run folder (spec/ring/CORNER of `signoff sim signoff/avequad.toml ring`):
its run.sp gives the corner's header, the blocks and the taps' loads, and its cells.spice the
ring (extracted) and the other blocks. The deck keeps vctrl at vdd/2 and drives its own band codes.

switch: codes 3, 4, 3, 8, 7, each held 60 ns (the first 40 ns). Every whole cycle of the
differential o0 after each switch is printed against the mean of the segment's last 10 ns, with
the cycle-average of the plates that the switch opened.
plates: code 0 for 170 ns; the cycle-average of every plate of the o0 and o90 banks, at five
times, and its drift from 60 to 160 ns.
"""

import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import meas  # noqa: E402

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
SWITCH_CODES = (3, 4, 3, 8, 7)
FIRST_NS, SEGMENT_NS, REFERENCE_NS = 40.0, 60.0, 10.0
PLATES_NS = 170.0
PLATE_TIMES_NS = (20.0, 60.0, 100.0, 140.0, 160.0)
BANKS = ("0p", "0n", "90p", "90n")
BIAS_LINES = ("vbp12", "vbn12", "vbps", "vbns")
STEP_PS = 14.0


# ---------------------------------------------------------------- measurements

def cycle_frequencies(t, v, t0, t1):
    """Whole cycles of v between t0 and t1: (start times, frequencies in Hz)."""
    edges = meas.crossings(t, v, 0.0, "rise", t0, t1)
    if edges.size < 2:
        raise ValueError(f"fewer than two rising crossings between {t0:g} and {t1:g} s")
    return edges[:-1], 1.0 / np.diff(edges)


def settling_table(starts, freqs, t_switch, t_end, reference_s):
    """Rows (time after the switch in s, deviation in %) for every whole cycle, against the
    mean frequency of the cycles that start in the last reference_s before t_end."""
    starts = np.asarray(starts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if starts.size != freqs.size or starts.size == 0:
        raise ValueError("starts and frequencies must be non-empty and of one length")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be finite and positive")
    late = starts >= t_end - reference_s
    if late.sum() < 2:
        raise ValueError(f"{int(late.sum())} cycle(s) in the reference window, need two")
    reference = freqs[late].mean()
    keep = starts >= t_switch
    return reference, [(s - t_switch, 100.0 * (f / reference - 1.0))
                       for s, f in zip(starts[keep], freqs[keep])]


def cycle_averages(t, v, edges):
    """Mean of v over each interval between consecutive edges (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.size != v.size or t.size < 2:
        raise ValueError("t and v must have one length of at least 2")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("need two or more increasing edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges outside the record")
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        out.append(float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a)))
    return np.array(out)


def time_constant(times, levels, final):
    """Time for levels to close 63 % of the gap from their first value to final (s)."""
    times = np.asarray(times, dtype=float)
    gap = np.asarray(levels, dtype=float) - final
    if times.size < 2 or gap.size != times.size or gap[0] == 0:
        raise ValueError("need two or more levels that start off their final value")
    closed = np.nonzero(np.abs(gap) <= np.exp(-1.0) * abs(gap[0]))[0]
    if closed.size == 0:
        raise ValueError("levels never close 63 % of their gap")
    k = int(closed[0])
    if k == 0:
        return 0.0
    g0, g1 = abs(gap[k - 1]), abs(gap[k])
    target = np.exp(-1.0) * abs(gap[0])
    frac = (g0 - target) / (g0 - g1) if g0 != g1 else 1.0
    return float(times[k - 1] + frac * (times[k] - times[k - 1]) - times[0])


# ---------------------------------------------------------------- deck

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def band_sources(schedule, vdd):
    """PWL band sources for [(t_s, code), ...], with 50 ps edges."""
    lines = []
    for bit in range(4):
        points, level = [], None
        for t, code in schedule:
            new = code_bits(code)[bit] * vdd
            if level is None:
                points += [0.0, new]
            elif new != level:
                points += [t, level, t + 50e-12, new]
            level = new
        lines.append(f"vb{bit} b{bit}s 0 pwl(" + " ".join(f"{p:.6g}" for p in points) + ")")
    return lines


def plate_nodes():
    return [f"v(xring.xbk{bank}_n{bit})" for bank in BANKS for bit in range(4)]


def build_deck(run_sp, schedule, stop_s, vdd):
    """The ring bench's header and netlist with the given band schedule and a plain tran."""
    text = open(run_sp, encoding="ascii").read().splitlines()
    try:
        end = next(i for i, ln in enumerate(text) if ln.strip().lower() == ".control")
    except StopIteration:
        raise ValueError(f"{run_sp}: no .control section") from None
    body = []
    for ln in text[:end]:
        if ln.split()[:1] and ln.split()[0].lower() in ("vb0", "vb1", "vb2", "vb3"):
            continue
        body.append(ln)
    if not any(ln.startswith("xring ") for ln in body):
        raise ValueError(f"{run_sp}: no ring instance")
    body += band_sources(schedule, vdd)
    saves = " ".join(["v(o0p)", "v(o0n)"] + plate_nodes() + [f"v({n})" for n in BIAS_LINES])
    step = STEP_PS * 1e-12
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"save {saves}", f"tran {step:.4g} {stop_s:.6g} 0 {step:.4g}",
             f"wrdata wave.txt {saves}", "quit 0", ".endc", ".end"]
    return "\n".join(body) + "\n"


def run(run_dir, out_dir, schedule, stop_s):
    run_sp = os.path.join(run_dir, "run.sp")
    vdd = None
    for ln in open(run_sp, encoding="ascii"):
        if ln.startswith(".param vdd="):
            vdd = float(ln.split("=")[1])
    if vdd is None:
        raise ValueError(f"{run_sp}: no .param vdd")
    os.makedirs(out_dir, exist_ok=True)
    shutil.copy(os.path.join(run_dir, "cells.spice"), out_dir)
    with open(os.path.join(out_dir, ".spiceinit"), "w", encoding="ascii") as fh:
        fh.write(SPICEINIT)
    with open(os.path.join(out_dir, "deck.sp"), "w", encoding="ascii") as fh:
        fh.write(build_deck(run_sp, schedule, stop_s, vdd))
    print(f"band_switch: running ngspice in {out_dir}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(out_dir))
    with open(os.path.join(out_dir, "deck.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=out_dir, stdout=log,
                             stderr=subprocess.STDOUT, env=env)
    if rc != 0:
        raise ValueError(f"ngspice exited {rc}; see {out_dir}/deck.log")
    return meas.read_wrdata(os.path.join(out_dir, "wave.txt"))


def report_switch(w):
    t = w["time"]
    o0 = meas.differential(w, "v(o0p)", "v(o0n)")
    times = [0.0] + [(FIRST_NS + k * SEGMENT_NS) * 1e-9 for k in range(len(SWITCH_CODES))]
    for k in range(1, len(SWITCH_CODES)):
        t_sw, t_end = times[k], times[k + 1]
        starts, freqs = cycle_frequencies(t, o0, t_sw - 5e-9, t_end)
        reference, rows = settling_table(starts, freqs, t_sw, t_end, REFERENCE_NS * 1e-9)
        old, new = SWITCH_CODES[k - 1], SWITCH_CODES[k]
        opened = [b for b in range(4) if code_bits(old)[b] and not code_bits(new)[b]]
        print(f"switch {old} -> {new} at {t_sw * 1e9:.0f} ns: reference {reference / 1e6:.2f} "
              f"MHz; bits opened {opened}")
        edges = meas.crossings(t, o0, 0.0, "rise", t_sw, t_end)
        for bit in opened:
            for bank in ("0p", "0n"):
                name = f"v(xring.xbk{bank}_n{bit})"
                levels = cycle_averages(t, w[name], edges)
                final = levels[edges[:-1] >= t_end - REFERENCE_NS * 1e-9].mean()
                try:
                    tau = f"{time_constant(edges[:-1], levels, final) * 1e9:.2f} ns"
                except ValueError as exc:
                    tau = f"none ({exc})"
                print(f"  plate {bank} n{bit}: first cycle {levels[0] * 1e3:.0f} mV, final "
                      f"{final * 1e3:.0f} mV, time constant {tau}")
        for line in BIAS_LINES:
            levels = cycle_averages(t, w[f"v({line})"], edges)
            late = levels[edges[:-1] >= t_end - REFERENCE_NS * 1e-9].mean()
            at = [levels[int(np.argmin(np.abs(edges[:-1] - t_sw - x * 1e-9)))]
                  for x in (2, 5, 10, 20)]
            print(f"  {line}: {late * 1e3:.1f} mV at the end; " + ", ".join(
                f"{(a - late) * 1e3:+.2f}" for a in at) + " mV off it 2, 5, 10, 20 ns after")
        print("  t_after_ns dev_pct")
        for dt, dev in rows:
            if dt <= 45e-9:
                print(f"  {dt * 1e9:7.2f} {dev:+.3f}")


def report_plates(w):
    t = w["time"]
    o0 = meas.differential(w, "v(o0p)", "v(o0n)")
    edges = meas.crossings(t, o0, 0.0, "rise", 10e-9, PLATES_NS * 1e-9)
    starts = edges[:-1]
    print("plate " + " ".join(f"{x:.0f}ns" for x in PLATE_TIMES_NS) + " drift_60_160_mV")
    for name in plate_nodes():
        levels = cycle_averages(t, w[name], edges)
        at = [levels[int(np.argmin(np.abs(starts - x * 1e-9)))] for x in PLATE_TIMES_NS]
        drift = (at[4] - at[1]) * 1e3
        print(f"{name} " + " ".join(f"{x * 1e3:.1f}" for x in at) + f" {drift:+.1f}")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("switch", "plates"):
        print(__doc__)
        return 2
    mode, run_dir, out_dir = argv[1:]
    if mode == "switch":
        schedule = [(0.0, SWITCH_CODES[0])] + [((FIRST_NS + k * SEGMENT_NS) * 1e-9, c)
                                               for k, c in enumerate(SWITCH_CODES[1:])]
        stop = (FIRST_NS + SEGMENT_NS * (len(SWITCH_CODES) - 1)) * 1e-9
        report_switch(run(run_dir, out_dir, schedule, stop))
    else:
        report_plates(run(run_dir, out_dir, [(0.0, 0)], PLATES_NS * 1e-9))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
