#!/usr/bin/env python3
"""Loop bench (command): the Avequad loop at the run's corner, N = 8, 800 MHz, schematic.

The whole loop on transistors for 1.0 us at 200 steps a cycle would take well over 30 minutes a
corner (doc/cpu.rst), so the specification's two runs stand in for it (benches/loopdeck.py):
 1. its own ring sweep with the real tap loads: the band nearest 800 MHz and the vctrl for 800 MHz
    (no cache, nothing shared with another bench);
 2. transistors alone, every block (spice/avequad.sp): a pre-run finds the feedback edges, then
    the loop starts in lock (band and vctrl preset, reference 50 ps ahead of a feedback edge, pump
    on) for ten reference cycles at 200 steps a cycle: ring cycles per fb cycle, the sign of the
    correction, I's spur and deterministic jitter over the last 8 reference cycles, supply power;
 3. the settling run: PFD, pump, filter and bias on transistors, oscillator and divider
    behavioural (this sweep's tuning curve, the divider delay of run 2), from the preset vctrl with
    a 1 ns phase error, 1.0 us: the lock error over the last 20 reference cycles.
Figures: lock_err_ps (run 3), spur_dbc, dj_pp_ps, power_mw (run 2), count_errors and
sign_errors (run 2). Exits non-zero when a simulation or a measurement fails.
"""
import os
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402

F_TARGET = 800e6
N_CYCLES = 10       # reference cycles of the transistor run
LEAD = 50e-12       # reference ahead of feedback at the transistor run's start
T_SETTLE = 1.0e-6   # settling run


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    top = cells + [f".include {os.path.join(ROOT, 'spice', 'avequad.sp')}"]
    t0 = time.time()

    code, vs, fs = ld.pick_band(cells, folder, vdd, meas, F_TARGET)
    v0 = ld.invert_curve(vs, fs, F_TARGET)
    print(f"[sweep, {corner}, schematic] band {code}: "
          + ", ".join(f"{f/1e6:.1f} MHz at {v:.3f} V" for v, f in zip(vs, fs))
          + f"; preset vctrl {v0:.4f} V; {(time.time() - t0)/60:.1f} min")

    t1 = time.time()
    ld.run_ngspice(ld.tr_deck(top, vdd, code, v0, 34e-9, name="prerun"), folder, "prerun")
    t_ref, cp_en_at = ld.place_reference(folder, meas, vdd, LEAD, 24e-9)
    t_stop = t_ref + N_CYCLES * ld.T_REF + 1e-9
    ld.run_ngspice(ld.tr_deck(top, vdd, code, v0, t_stop, t_ref, cp_en_at, name="tr"),
                   folder, "tr")
    tr = ld.tr_figures(folder, meas, vdd, t_ref, N_CYCLES)
    if tr["sign_checked"] == 0:
        raise RuntimeError("transistor run: no cycle with an edge error to check the sign on")
    print(f"[transistor run, {corner}, schematic] started in lock at {t_ref*1e9:.2f} ns: edge "
          f"errors (fb - ref) " + " ".join(f"{e*1e12:.0f}" for e in tr["errs"]) + " ps; counts "
          + " ".join(str(c) for c in tr["counts"]) + f"; divider delay "
          f"{tr['div_delay']*1e12:.0f} ps; sign checked on {tr['sign_checked']} cycles; I at "
          f"{tr['f_i_mhz']:.2f} MHz; {(time.time() - t1)/60:.1f} min")

    t2 = time.time()
    deck, _ = ld.settle_deck(cells, vdd, vs, fs, v0, tr["div_delay"], T_SETTLE)
    ld.run_ngspice(deck, folder, "settle")
    st = ld.settle_figures(folder, meas, vdd, T_SETTLE)
    print(f"[settling run, {corner}, transistor PFD/pump/filter, behavioural oscillator and "
          f"divider] first edge errors " + " ".join(f"{e*1e12:.0f}" for e in st["errs_all"][:12])
          + f" ps; {(time.time() - t2)/60:.1f} min")

    print(f"lock_err_ps = {st['lock_err_ps']:.4g}")
    print(f"spur_dbc = {tr['spur_dbc']:.4g}")
    print(f"dj_pp_ps = {tr['dj_pp_ps']:.4g}")
    print(f"power_mw = {tr['power_mw']:.4g}")
    print(f"count_errors = {tr['count_errors']}")
    print(f"sign_errors = {tr['sign_errors']}")
    print(f"[loop bench, {corner}] {(time.time() - t0)/60:.1f} min in all")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a check that can't run fails
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
