#!/usr/bin/env python3
"""Loop model plots for the datasheet.

    python3 tools/model_plots.py PARAMS [OUT_DIR]

Runs build/model/avequad_model on a parameter file (the model bench's run folder holds one per
corner) and writes OUT_DIR/model_phase_noise.png and OUT_DIR/model_cold_lock.png (OUT_DIR is
doc/plots by default). The PNGs are generated files; this script is their generator.
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "avequad_model")
SOURCES = ["ring", "reference", "divider", "pump", "resistor", "total"]


def run_model(params, *args):
    result = subprocess.run([MODEL, params, *args], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(line, flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"avequad_model {' '.join(args)} failed: {result.stderr.strip()}")


def read_table(path, columns):
    """Comment line, then a header naming the columns, then numbers; raises on anything else."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path}: no comment line or no rows")
    header = lines[1].split()
    if header != columns:
        raise ValueError(f"{path}: columns {header}, expected {columns}")
    rows = np.array([[float(x) for x in ln.split()] for ln in lines[2:]])
    if rows.ndim != 2 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: ragged or non-finite rows")
    return lines[0].lstrip("# "), {name: rows[:, i] for i, name in enumerate(columns)}


def corner_of(params):
    with open(params) as f:
        for line in f:
            words = line.split("#")[0].split()
            if len(words) == 2 and words[0] == "corner":
                return words[1]
    raise ValueError(f"{params}: no corner line")


def pyplot():
    # Import here so that the table reader works without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def noise_plot(path, corner, out):
    plt = pyplot()
    _, t = read_table(path, ["f_hz"] + SOURCES)
    fig, ax = plt.subplots(figsize=(6, 4))
    for name in SOURCES:
        # Single-sided S_phi to L(f) in dBc/Hz
        level = 10 * np.log10(np.maximum(t[name], 1e-30) / 2)
        ax.semilogx(t["f_hz"], level, lw=1.6 if name == "total" else 1,
                    color="k" if name == "total" else None, label=name)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(bottom=max(ax.get_ylim()[0], -200))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Phase noise of I by source at 800 MHz, corner {corner}: an estimate\n"
                 f"(tools/model_plots.py, avequad_model --noise)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_phase_noise.png"), dpi=80)
    plt.close(fig)


def cold_plot(path, corner, out):
    plt = pyplot()
    _, t = read_table(path, ["t_s", "vctrl_v", "f_hz", "band", "lock"])
    us = t["t_s"] * 1e6
    locked = np.nonzero(t["lock"] > 0.5)[0]
    if len(locked) == 0:
        raise ValueError(f"{path}: lock never rises")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    a1.plot(us, t["vctrl_v"], lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a2.plot(us, t["f_hz"] / 1e6, lw=0.8, label="ring")
    a2.set_ylabel("ring (MHz)")
    band = a2.twinx()
    band.step(us, t["band"], where="post", color="tab:orange", lw=0.8)
    band.set_ylabel("band", color="tab:orange")
    for ax in (a1, a2):
        ax.axvline(us[locked[0]], color="k", ls=":", lw=0.8)
        ax.grid(True, lw=0.3)
    a2.set_xlabel("time from reset (us); dotted: lock")
    a1.set_title(f"Cold lock at N = 8, corner {corner}, slowest starting state\n"
                 f"(tools/model_plots.py, avequad_model --cold)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_cold_lock.png"), dpi=80)
    plt.close(fig)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    params = os.path.abspath(sys.argv[1])
    out = sys.argv[2] if len(sys.argv) == 3 else os.path.join(ROOT, "doc", "plots")
    corner = corner_of(params)
    os.makedirs(out, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        print(f"[model plots, {corner}] phase noise by source", flush=True)
        run_model(params, "--noise", os.path.join(folder, "noise.txt"))
        noise_plot(os.path.join(folder, "noise.txt"), corner, out)
        print(f"[model plots, {corner}] cold lock at N = 8", flush=True)
        run_model(params, "--cold", "8", os.path.join(folder, "cold.txt"))
        cold_plot(os.path.join(folder, "cold.txt"), corner, out)
    print(f"[model plots, {corner}] wrote model_phase_noise.png and model_cold_lock.png in {out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as exc:
        print(f"model_plots: {exc}", file=sys.stderr)
        sys.exit(1)
