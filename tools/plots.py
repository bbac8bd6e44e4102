#!/usr/bin/env python3
"""Plots for the datasheet, from a sign-off run's folders (build/signoff/avequad/spec/...).

    python3 tools/plots.py SPEC_DIR LOOP_TT_DIR doc/plots "RUN NAME" [tt,ss,ff] [CONFIG]

Writes doc/plots/tuning_curves.png (ring bench: every band at the window's three points, tt ss ff)
and doc/plots/lock_transient.png (loop bench at tt: vctrl and the edge error of the settling run,
and vctrl of the stepped transistor run where the run folder holds it; the sign-off run stops
after the settling run, make loop runs the transistor runs, and the plot's title says which).
The tuning curves' labels say which ring netlist the run simulated, from the sign-off
configuration (default signoff/avequad.toml): a cell with a layout key is extracted. The PNGs are generated files; this script is their generator. Raises when an input is
missing.
"""
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import meas  # noqa: E402


def netlist_kind(config, cell):
    """'extracted' when the configuration gives cell a layout key, else 'schematic'."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    entries = [c for c in data.get("cell", []) if c.get("name") == cell]
    if len(entries) > 1:
        raise RuntimeError(f"{config}: {len(entries)} [[cell]] entries for {cell}")
    return "extracted" if entries and "layout" in entries[0] else "schematic"


def tuning(spec, out, run, corners, kind):
    fig, axes = plt.subplots(1, len(corners), figsize=(3.8 * len(corners), 3.6), sharey=True)
    for ax, corner in zip(axes, corners):
        path = os.path.join(spec, "ring", corner, "ring_pts.txt")
        rows = [ln.split() for ln in open(path).read().split("\n")[1:] if ln.strip()]
        pts = {}
        for c, v, f in rows:
            pts.setdefault(int(c), []).append((float(v), float(f) / 1e6))
        for c in sorted(pts):
            vs, fs = zip(*sorted(pts[c]))
            ax.plot(vs, fs, marker=".", lw=1)
        ax.axhline(800, color="k", ls=":", lw=0.8)
        ax.axhline(500, color="k", ls=":", lw=0.8)
        ax.set_title(f"{corner} ({kind} ring)")
        ax.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("o0 frequency (MHz), bands 0..15")
    fig.suptitle(f"Ring tuning curves, ring bench, {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tuning_curves.png"), dpi=80)


def lock(folder, out, run):
    st = meas.read_wrdata(os.path.join(folder, "settle.txt"))
    t = st["time"]
    ref = meas.crossings(t, st["v(ref)"], 0.9, "rise")[1:]
    fb = meas.crossings(t, st["v(fb)"], 0.9, "rise")
    err = meas.edge_errors(ref, fb)
    tr_path = os.path.join(folder, "tr_stepped", "tr_stepped.txt")
    with_tr = os.path.exists(tr_path)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    a1.plot(t * 1e6, st["v(vctrl)"], lw=0.6, label="settling run (behavioural osc./div.)")
    if with_tr:
        tr = meas.read_wrdata(tr_path)
        a1.plot(tr["time"] * 1e6, tr["v(vctrl)"], lw=0.6,
                label="transistor run (all blocks, 100 ps step)")
    a1.set_ylabel("vctrl (V)")
    a1.legend(fontsize=7)
    a2.plot(ref * 1e6, [e * 1e12 for e in err], marker=".", lw=0.8)
    a2.set_ylabel("fb - ref edge (ps)")
    a2.set_xlabel("time (µs)")
    runs = "" if with_tr else "settling run only, "
    fig.suptitle(f"Lock at 800 MHz, loop bench at tt, {runs}{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lock_transient.png"), dpi=80)


def main():
    ring_spec, loop_tt, out, run = sys.argv[1:5]
    corners = sys.argv[5].split(",") if len(sys.argv) > 5 else ["tt", "ss", "ff"]
    config = sys.argv[6] if len(sys.argv) > 6 else "signoff/avequad.toml"
    os.makedirs(out, exist_ok=True)
    tuning(ring_spec, out, run, corners, netlist_kind(config, "ring"))
    lock(loop_tt, out, run)


if __name__ == "__main__":
    main()
