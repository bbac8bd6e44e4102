#!/usr/bin/env python3
"""Loop bench (command): the whole Avequad loop on transistors at the run's corner.

Steps, all in this run's folder ($SIGNOFF_DIR), with signoff's header and cells:
 1. its own short ring sweep around the whole top: the band nearest 800 MHz at vmid and the
    vctrl for 800 MHz in it (no cache, nothing shared with another bench);
 2. a pre-run from that band and vctrl with the pump off, to find the feedback edges;
 3. the closed loop, 1.0 us, trap with 200 time steps a cycle, the reference placed 1 ns ahead of
    a feedback edge (a 1 ns phase error at the PFD) and the pump enabled 2 ns before it.
Prints lock_err_ps (largest ref-to-fb edge error over the last 20 reference cycles), spur_dbc and
dj_pp_ps (I, last 0.3 us), power_mw (supply, last 0.3 us), all from the schematic netlist.
Exits non-zero when a simulation or a measurement fails.
"""
import os
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck  # noqa: E402

T_STOP = 1.0e-6
F_TARGET = 800e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'spice', 'avequad.sp')}",
    ]
    t_start = time.time()
    code, vctrl0, table = loopdeck.pick_band(includes, folder, vdd, meas, F_TARGET)
    print(f"preset band code {code}, vctrl {vctrl0:.4f} V "
          f"(band at {table['vs'][0]:.2f}..{table['vs'][-1]:.2f} V: "
          f"{table['f_band'][0]/1e6:.1f}..{table['f_band'][-1]/1e6:.1f} MHz)")
    loopdeck.run_ngspice(loopdeck.loop_deck(includes, vdd, code, vctrl0, 0, 0, 60e-9,
                                            prerun=True), folder, "prerun")
    ref_delay, cp_en_at, t_ref = loopdeck.place_reference(folder, meas, vdd)
    print(f"reference edge at {t_ref*1e9:.3f} ns, 1 ns ahead of feedback; pump on at "
          f"{cp_en_at*1e9:.3f} ns")
    loopdeck.run_ngspice(loopdeck.loop_deck(includes, vdd, code, vctrl0, ref_delay, cp_en_at,
                                            T_STOP), folder, "loop")
    fig = loopdeck.loop_figures(folder, meas, vdd, T_STOP)
    print(f"I at {fig['f_i_mhz']:.3f} MHz over the last 0.3 us; "
          f"{(time.time() - t_start)/60:.1f} min")
    for k in ("lock_err_ps", "spur_dbc", "dj_pp_ps", "power_mw"):
        print(f"{k} = {fig[k]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a check that can't run fails
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
