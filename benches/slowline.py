#!/usr/bin/env python3
"""Slow line on the running ring"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
from tools import slowline as sl  # noqa: E402
import loopdeck as ld  # noqa: E402
import model as mb  # noqa: E402

SAVES = ("v(o0p)", "v(o0n)", "v(vctrl)", "v(vbps)", "v(vbns)", "v(xv2i.vbpsd)", "v(xv2i.vbnsd)",
         "v(vbp12)", "v(vbn12)")
STEPS = 50              # time steps a ring cycle: frequency alone is read


def deck(includes, vdd, code, vctrl, dv, t_step, t_stop, steps=STEPS):
    """The loaded ring (real divider, N = 8) at the lock point, lock high from the operating
    point, vctrl stepped by dv at t_step through 100 ohm (dv = 0: the unstepped twin)."""
    lines = ["* Avequad slow line on the running ring"] + includes
    lines += mb.ring_lines(vdd, real_div=True, locked=True)
    lines += [f"vring_en ring_en 0 pwl(0 0 {mb.RING_EN:.4g} 0 {mb.RING_EN + mb.EDGE:.4g} {vdd})"]
    lines += [f"vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(mb.bits(code, 4))]
    lines += [f"vstep vs 0 pwl(0 {vctrl:.5f} {t_step:.6g} {vctrl:.5f} {t_step + mb.EDGE:.6g}"
              f" {vctrl + dv:.5f})", "rstep vs vctrl 100"]
    step = 1 / mb.F_LOCK / steps
    save = " ".join(SAVES)
    lines += [".options klu", ".save " + save, f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata wave.txt " + save, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="a model bench's spec folder (header.spice, cells.spice)")
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--vctrl", type=float, required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--dv", type=float, default=0.01)
    ap.add_argument("--t-step", type=float, default=50e-9)
    ap.add_argument("--span", type=float, default=2e-6)
    ap.add_argument("--out", required=True)
    ap.add_argument("--read-only", action="store_true", help="fit the waveforms already there")
    a = ap.parse_args()

    includes = [f".include {os.path.abspath(os.path.join(a.run, n))}"
                for n in ("header.spice", "cells.spice")]
    folders = {name: os.path.join(a.out, name) for name in ("stepped", "unstepped")}
    if not a.read_only:
        jobs = []
        for name, folder in folders.items():
            os.makedirs(folder, exist_ok=True)
            dv = a.dv if name == "stepped" else 0.0
            jobs.append((deck(includes, a.vdd, a.code, a.vctrl, dv, a.t_step,
                              a.t_step + a.span), folder, "slowline"))
        print(f"running the stepped and unstepped decks in {a.out}", flush=True)
        ld.run_ngspice_together(jobs)

    # Read both runs
    waves = {}
    for name, folder in folders.items():
        w = meas.read_wrdata(os.path.join(folder, "wave.txt"))
        waves[name] = w
        print(f"{name}: {w['time'].size} points to {w['time'][-1]*1e9:.0f} ns", flush=True)
    fit = sl.step_fit(waves["stepped"], waves["unstepped"], a.t_step, a.dv)
    for line in sl.report(fit):
        print(line, flush=True)
    np.savez(os.path.join(a.out, "windows.npz"), **fit["windows"])


if __name__ == "__main__":
    main()
