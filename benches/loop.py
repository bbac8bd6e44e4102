#!/usr/bin/env python3
"""Loop bench (command): the Avequad loop at the run's corner, N = 8, 800 MHz, schematic.

The whole loop on transistors for 1.0 us at 200 steps a cycle is too slow for a bench
(doc/notes/loop-transistor-cpu.md), so the specification's two runs stand in for it
(benches/loopdeck.py):
 1. its own ring sweep with the real tap loads: the slowest band that reaches 800 MHz at vmid,
    and the vctrl for 800 MHz (no cache, nothing shared with another bench);
 2. transistors alone, every block (spice/avequad.sp): pre-runs correct the preset vctrl until I
    runs within 0.05 % of 800 MHz and find the feedback edges, then the loop starts in lock (band
    and vctrl preset, reference 50 ps ahead of a feedback edge, pump on) for ten reference cycles
    at 200 steps a cycle: ring cycles per fb cycle, the sign of the correction, I's spur and
    deterministic jitter over the last 8 reference cycles, supply power;
 3. the settling run: PFD, pump, filter and bias on transistors, oscillator and divider
    behavioural (this sweep's tuning curve, the divider delay of run 2), from the preset vctrl with
    a 1 ns phase error, 1.0 us: the lock error over the last 20 reference cycles.
Figures: lock_err_ps (run 3), spur_dbc, dj_pp_ps, power_mw (run 2), count_errors and
sign_errors (run 2). Exits non-zero when a simulation or a measurement fails, and when I runs
more than 0.05 % off 800 MHz over the reference period before the transistor run's start.
"""
import os
import resource
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402

F_TARGET = 800e6
F_TOL = 5e-4        # I's frequency off 800 MHz at the transistor run's start
F_AIM = 2e-4        # the pre-runs' aim, inside F_TOL: the transistor run's start differs a little
N_CYCLES = 10       # reference cycles of the transistor run
LEAD = 50e-12       # reference ahead of feedback at the transistor run's start
T_PLACE = 24e-9     # the tuning path has settled (doc/notes/loop-sweep-settling.md)
T_PRERUN = 34.5e-9  # one fb period past T_PLACE
PRESET_TRIES = 5
BIAS_STARTED = 0.3  # V on the bias core's gate; near 0 V while unstarted
T_SETTLE = 1.0e-6   # settling run


def cpu_minutes():
    """CPU minutes of the ngspice runs so far (children of this process)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def stage(t_wall, cpu):
    return f"{(time.time() - t_wall)/60:.1f} min, {cpu_minutes() - cpu:.1f} CPU-min"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    top = cells + [f".include {os.path.join(ROOT, 'spice', 'avequad.sp')}"]
    t0, c0 = time.time(), cpu_minutes()

    # Sweep the loaded ring: band and preset
    code, vs, fs = ld.pick_band(cells, folder, vdd, meas, F_TARGET)
    v0 = ld.invert_curve(vs, fs, F_TARGET)
    print(f"[sweep, {corner}, schematic] band {code}: "
          + ", ".join(f"{f/1e6:.1f} MHz at {v:.3f} V" for v, f in zip(vs, fs))
          + f"; preset vctrl {v0:.4f} V; {stage(t0, c0)}", flush=True)

    # Correct the preset from I's frequency in the pre-runs
    t1, c1 = time.time(), cpu_minutes()
    vset, tried = v0, []
    for attempt in range(1, PRESET_TRIES + 1):
        ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, T_PRERUN, name="prerun"),
                       folder, "prerun")
        t_ref, cp_en_at = ld.place_reference(folder, meas, vdd, LEAD, T_PLACE)
        f_i, gate = ld.start_state(folder, meas, vdd, t_ref, BIAS_STARTED)
        tried.append((vset, f_i))
        print(f"[pre-run {attempt}, {corner}] preset vctrl {vset:.5f} V: I at {f_i/1e6:.3f} MHz "
              f"({(f_i/F_TARGET - 1)*100:+.3f} %) before {t_ref*1e9:.2f} ns; bias core gate "
              f"{gate:.3f} V", flush=True)
        if abs(f_i / F_TARGET - 1) <= F_AIM:
            break
        vset = ld.correct_preset(tried, vs, fs, F_TARGET)
    else:
        raise RuntimeError(f"pre-runs: I not within {F_AIM*100:.2f} % of 800 MHz after "
                           f"{PRESET_TRIES} presets")
    print(f"[pre-runs, {corner}] {stage(t1, c1)}", flush=True)

    # Transistor run started in lock
    t2, c2 = time.time(), cpu_minutes()
    t_stop = t_ref + N_CYCLES * ld.T_REF + 1e-9
    ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, t_stop, t_ref, cp_en_at, name="tr"),
                   folder, "tr")
    tr = ld.tr_figures(folder, meas, vdd, t_ref, N_CYCLES)
    print(f"[transistor run, {corner}, schematic] started in lock at {t_ref*1e9:.2f} ns, I at "
          f"{tr['f_i_start_mhz']:.3f} MHz: edge errors (fb - ref) "
          + " ".join(f"{e*1e12:.0f}" for e in tr["errs"]) + " ps; counts "
          + " ".join(str(c) for c in tr["counts"]) + f"; divider delay "
          f"{tr['div_delay']*1e12:.0f} ps; sign checked on {tr['sign_checked']} cycles; I at "
          f"{tr['f_i_mhz']:.3f} MHz ({(tr['f_i_mhz']*1e6/F_TARGET - 1)*100:+.3f} %) over the "
          f"last 8 cycles; {stage(t2, c2)}", flush=True)
    if tr["sign_checked"] == 0:
        raise RuntimeError("transistor run: no cycle with an edge error to check the sign on")
    ld.check_frequency(tr["f_i_start_mhz"] * 1e6, F_TARGET, F_TOL, "transistor run, start")

    # Settling run
    t3, c3 = time.time(), cpu_minutes()
    deck, _ = ld.settle_deck(cells, vdd, vs, fs, v0, tr["div_delay"], T_SETTLE)
    ld.run_ngspice(deck, folder, "settle")
    st = ld.settle_figures(folder, meas, vdd, T_SETTLE)
    print(f"[settling run, {corner}, transistor PFD/pump/filter, behavioural oscillator and "
          f"divider] first edge errors " + " ".join(f"{e*1e12:.0f}" for e in st["errs_all"][:12])
          + f" ps; {stage(t3, c3)}", flush=True)

    print(f"lock_err_ps = {st['lock_err_ps']:.4g}")
    print(f"spur_dbc = {tr['spur_dbc']:.4g}")
    print(f"dj_pp_ps = {tr['dj_pp_ps']:.4g}")
    print(f"power_mw = {tr['power_mw']:.4g}")
    print(f"count_errors = {tr['count_errors']}")
    print(f"sign_errors = {tr['sign_errors']}")
    print(f"[loop bench, {corner}] {stage(t0, c0)} in all")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a check that can't run fails
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
