#!/usr/bin/env python3
"""Bring-up of the Avequad loop at tt: the closed loop on a top netlist in which the blocks not
named real are behavioural stand-ins (benches/behavioural/standins.sp).

    python3 benches/behavioural/bringup.py FOLDER [real group ...]

Groups: osc (v2i + ring), bias, div (div + div_dummy), pfd, cp, lpf, quad (gilbert + integ),
outbuf; real blocks come from spice/*.sp. From the preset band and vctrl (the loop bench's sweep
for a real oscillator, the stand-in's tuning law otherwise) with a 1 ns phase error, for
BRINGUP_TSTOP seconds (default 1 us): prints the edge errors and the lock error over the last 20
reference cycles. Used by no signoff row.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = PDK_ROOT + "/sky130A/libs.tech/combined"
HEADER_TT = [
    ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
    ".param process_mc_factor=1", ".param mismatch_factor=1",
] + [f".include {PDK}/{f}" for f in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice")] + [
    ".temp 27",
    f".include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
]

STANDIN = {
    "osc": (["xv2i", "xring"],
            "xosc vdd vss ring_en vctrl b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n "
            "osc_beh"),
    "div": (["xdiv", "xdum"], "xdivb vdd vss bias_en ib_div o45p o45n ld0 ld1 ld2 fb div_beh"),
    "pfd": (["xpfd"], "xpfdb vdd vss ref fb up upb dn dnb late pfd_beh"),
    "cp": (["xcp"], "xcpb vdd vss cp_en ib_cp up upb dn dnb vctrl cp_beh"),
    "lpf": (["xlpf"], "xlpfb vdd vss preset vctrl lpf_beh"),
    "quad": (["xgil", "xint"], ""),
    "outbuf": (["xobi", "xobq"], "xobib vdd vss o0p o0n clk_i outbuf_beh\n"
                                 "xobqb vdd vss o90p o90n clk_q outbuf_beh"),
    "bias": (["xbias"], ""),
}
FILES = {"osc": ["v2i", "ring"], "div": ["div"], "pfd": ["pfd"], "cp": ["cp"], "lpf": ["lpf"],
         "quad": ["gilbert", "integ"], "outbuf": ["outbuf"], "bias": ["bias"]}


def top_with_standins(real):
    text = open(os.path.join(ROOT, "spice", "avequad.sp")).read()
    text = text.replace(".subckt avequad ", ".subckt avequad_bringup ")
    text = text.replace(".ends avequad", ".ends avequad_bringup")
    for group, (insts, repl) in STANDIN.items():
        if group in real:
            continue
        out, skip = [], False
        for ln in text.split("\n"):
            head = ln.split()[0].lower() if ln.split() else ""
            if head in insts:
                skip = True
                if head == insts[0] and repl:
                    out.append(repl)
                continue
            if skip and ln.startswith("+"):
                continue
            skip = False
            out.append(ln)
        text = "\n".join(out)
    # nets left to a stand-in's cw* load alone get a 1 Gohm leak so the operating point exists
    leaks = "\n".join(f"rleak_{n} {n} vss 1e9" for n in (
        "vbp12", "vbn12", "vbp34", "vbn34", "itr12", "itr34", "gp", "gn", "ib_cp", "ib_v2i",
        "ib_div", "ib_gil", "ib_int", "upb", "dnb", "late"))
    return text.replace(".ends avequad_bringup", leaks + "\n.ends avequad_bringup")


def main():
    folder = os.path.abspath(sys.argv[1])
    real = set(sys.argv[2:])
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "top_bringup.sp"), "w") as f:
        f.write(top_with_standins(real))
    cells = HEADER_TT + [f".include {ROOT}/benches/behavioural/standins.sp"]
    for g in real:
        cells += [f".include {ROOT}/spice/{c}.sp" for c in FILES[g]]
    top = cells + [f".include {folder}/top_bringup.sp"]
    vdd = 1.8
    if "osc" in real:
        all_cells = HEADER_TT + [f".include {ROOT}/spice/{c}.sp" for c in (
            "bias", "v2i", "ring", "div", "gilbert", "integ", "outbuf")]
        code, vs, fs = ld.pick_band(all_cells, folder, vdd, meas, 800e6)
        v0 = ld.invert_curve(vs, fs, 800e6)
    else:
        # the stand-in's tuning law: f = 1.1 GHz * 0.945^code * (1 + 0.3 (vctrl - 0.9))
        code = min(range(16), key=lambda c: abs(1.1e9 * 0.945 ** c - 800e6))
        v0 = 0.9 + (800e6 / (1.1e9 * 0.945 ** code) - 1) / 0.3
    print("band", code, "vctrl", round(v0, 4))
    probes = "v(ref) v(fb) v(clk_i) v(vctrl) i(vdd)"
    ld.run_ngspice(ld.tr_deck(top, vdd, code, v0, 34e-9, top="avequad_bringup", name="prerun",
                              probes=probes, ic_nodes=("vctrl",)), folder, "prerun")
    t_ref, cp_en_at = ld.place_reference(folder, meas, vdd, 1e-9, 24e-9)
    t_stop = float(os.environ.get("BRINGUP_TSTOP", "1e-6"))
    ld.run_ngspice(ld.tr_deck(top, vdd, code, v0, t_stop, t_ref, cp_en_at,
                              top="avequad_bringup", name="loop", probes=probes,
                              ic_nodes=("vctrl",)), folder, "loop")
    w = meas.read_wrdata(os.path.join(folder, "loop.txt"))
    ref_e = meas.crossings(w["time"], w["v(ref)"], vdd / 2, "rise", t0=t_ref - 1e-9)  # no clearing pulse
    fb_e = meas.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    errs = meas.edge_errors(ref_e[ref_e < t_stop - 2e-9], fb_e)
    print("edge errors (ps), every 5th:", [round(e * 1e12) for e in errs[::5]])
    print(f"lock error over the last 20 reference cycles: "
          f"{max(abs(e) for e in errs[-20:]) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
