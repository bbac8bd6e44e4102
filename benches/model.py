#!/usr/bin/env python3
"""Model bench: block simulations at the run's corner, the parameter file, the loop model."""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import blockfit as bf  # noqa: E402
from tools import meas  # noqa: E402
from tools import netcopy as nc  # noqa: E402
import loopdeck as ld  # noqa: E402

F_LOCK = 800e6
N_LOCK = 8
BAND_MARGIN = 65 / 64       # the logic's band rule: f at vmid at least 800 MHz x 65/64
WINDOW_EDGE = 0.4           # control window: 0.4 V .. vdd - 0.4 V
MODEL = os.path.join(ROOT, "build", "model", "avequad_model")
TAPS = [f"o{tap}{side}" for tap in (0, 45, 90, 135) for side in "pn"]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def levels(vdd):
    """Five control points: the window's ends, vmid and two between."""
    lo, hi, mid = WINDOW_EDGE, vdd - WINDOW_EDGE, vdd / 2
    return [lo, (lo + mid) / 2, mid, (mid + hi) / 2, hi]


def bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def subckt_ports(includes, name):
    """Ports of subcircuit name as the included netlists define it (continuation lines too)."""
    for line in includes:
        path = line.split(None, 1)[1].strip().strip('"') if line.lower().startswith(".include") \
            else None
        if not path or not os.path.exists(path):
            continue
        with open(path) as f:
            text = f.read().replace("\n+", " ")
        for row in text.splitlines():
            fields = row.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
                return fields[2:]
    raise RuntimeError(f"no .subckt {name} in the included netlists")


def lpf_line(includes, inst, nets):
    """An lpf instance: its ports by name from nets (vdd, vss, preset, vctrl; preset_top and
    preset_bottom where the filter has them)."""
    ports = subckt_ports(includes, "lpf")
    missing = [q for q in ports if q not in nets]
    if missing:
        raise RuntimeError(f"lpf port(s) {missing} not wired by the bench")
    return f"{inst} " + " ".join(nets[q] for q in ports) + " lpf"


# ---------------------------------------------------------------- the loaded ring

def ring_lines(vdd, real_div=False, n_div=N_LOCK, locked=False):
    """bias, v2i and ring with the taps' next stages as in spice/avequad.sp.

    locked: v2i's slow filter as in lock (lock high), else bypassed as in the band search and the
    acquisition (lock low), so that the slow line follows a vctrl step within a few ns.

    o45 carries div (real_div) or div_dummy, its clock-input pair: the tap sees the same load
    and nothing of the counter, which costs a quarter of the run time. integ runs with quad_en
    low, so it sources its centre current into itr12 and itr34."""
    lines = [
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vbias_en bias_en 0 {vdd}", "vquad_en quad_en 0 0",
        "xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias",
        f"vv2i_lock v2i_lock 0 {vdd if locked else 0}",
        "xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns v2i_lock"
        " v2i",
        "xring vdd vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3"
        " o0p o0n o45p o45n o90p o90n o135p o135n ring",
        "xdum vdd vss bias_en ib_div o135p o135n div_dummy",
        "xgil vdd vss bias_en ib_gil o0p o0n o90p o90n gp gn gilbert",
        "xint vdd vss quad_en ib_int gp gn itr12 itr34 integ",
        "xobi vdd vss o0p o0n clk_i outbuf",
        "xobq vdd vss o90p o90n clk_q outbuf",
        "cload_i clk_i 0 50f", "cload_q clk_q 0 50f",
        # ib_cp has no pump here: a PMOS diode stands for cp's receiving end
        "xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    ]
    if real_div:
        ldv = bits(n_div - 1, 3)
        lines += [f"vld{k} ld{k} 0 {vdd * ldv[k]}" for k in range(3)]
        lines += ["xdiv vdd vss bias_en ib_div o45p o45n ld0 ld1 ld2 fb div",
                  # fb's next stage: the PFD's input inverter
                  "xfbl fb vss vss vdd vdd fbo sky130_fd_sc_hd__inv_1", "cw_fb fb vss 5f"]
    else:
        lines += ["xdum45 vdd vss bias_en ib_div o45p o45n div_dummy",
                  # div's receiving diode on ib_div (2/1 um, as in spice/div.sp)
                  "xdivd ib_div ib_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58"
                  " pd=4.58 ps=4.58"]
    nets = ["ib_cp", "ib_v2i", "ib_div", "ib_gil", "ib_int", "vbp12", "vbn12", "vbp34", "vbn34",
            "vbps", "vbns",
            "itr12", "itr34", "vctrl", "gp", "gn"] + TAPS
    lines += [f"cw_{n} {n} vss 5f" for n in nets]
    # Hold the p taps low (the kicked state) through the operating point: this cuts the ring's
    # loop, whose other DC solutions make gmin and source stepping fail at ss.
    lines += [".ic v(o0p)=0 v(o45p)=0 v(o90p)=0 v(o135p)=0",
              ".options method=trap rshunt=1e12"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


RING_EN = 0.5e-9        # ring_en released
T_FIRST = 15.5e-9       # the ring's start has settled
T_GAP = 18e-9           # the tuning path settles after a vctrl step (a lag of ~5.5 ns)
EDGE = 50e-12


def sweep_plan(codes, vs, slot_of):
    """Slots (code, vctrl, start, length) through the levels vs, codes in order at each level."""
    plan, t = [], T_FIRST
    for k, v in enumerate(vs):
        if k:
            t += T_GAP
        for c in codes:
            plan.append((c, v, t, slot_of(c, k)))
            t += slot_of(c, k)
    return plan, t


def sweep_deck(includes, vdd, plan, t_stop, step, out="sweep.txt"):
    lines = ["* Avequad model bench: loaded ring, bands and control points"] + includes
    lines += ring_lines(vdd)
    lines.append(f"vring_en ring_en 0 pwl(0 0 {RING_EN:.4g} 0 {RING_EN + EDGE:.4g} {vdd})")
    vpts = [(0, plan[0][1])]
    bpts = [[(0, vdd * bits(plan[0][0], 4)[k])] for k in range(4)]
    for (c0, v0, _, _), (c1, v1, t1, _) in zip(plan, plan[1:]):
        if v1 != v0:
            t_switch = t1 - T_GAP
            vpts += [(t_switch, v0), (t_switch + EDGE, v1)]
        else:
            t_switch = t1
        for k in range(4):
            a, b = vdd * bits(c0, 4)[k], vdd * bits(c1, 4)[k]
            if a != b:
                bpts[k] += [(t_switch - EDGE, a), (t_switch, b)]
    lines.append(f"vvctrl vctrl 0 {pwl(vpts)}")
    # band bits through kit buffers, as the logic drives them
    for k in range(4):
        lines += [f"vb{k} b{k}s 0 {pwl(bpts[k])}",
                  f"xbb{k} b{k}s vss vss vdd vdd b{k} sky130_fd_sc_hd__buf_1"]
    # minbreak: without it ngspice stopped on "timestep too small" at a band bit's edge (vb3) at
    # the 14 ps step, at tt and ss
    lines += [".options klu minbreak=0.1p", ".save v(o0p) v(o0n)",
              f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out} v(o0p) v(o0n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slowest(code, level):
    """The longest period expected of a code at a level (extracted ring at ss: 0.88 of
    1.45 ns x (1 + 0.12 code) at the window bottom, 0.78 above it), with a margin."""
    return 1.5e-9 * (1 + 0.12 * code) * (0.92 if level == 0 else 0.82)


def tuning_curves(includes, folder, vdd, codes=range(16), levels_v=None):
    """f(code, vctrl) of the loaded ring: two transients (codes 0-7 and 8-15), each through the
    control points (five unless levels_v gives others) with every code of its half in a slot
    at each.

    A slot lasts 3.6 of its code's slowest expected period at its level; the ring settles for
    two periods after the band switch (a unit switched on discharges its floating bottom plate
    into the node over about two cycles), then the slot's differential o0 crossings give its
    frequency over whole cycles (1.6 periods hold three crossings, one whole cycle). The two
    periods take only the switch's fast part: a tail of 0.1 to 0.5 % is still in the reading."""
    vs = levels(vdd) if levels_v is None else list(levels_v)
    curves = {}

    def slot_of(c, k):
        return 3.6 * slowest(c, k)

    # 50 time steps a cycle up to 1.43 GHz and 0.91 GHz, the ring bench's steps (the extracted
    # ring's code 0 reaches 1.32 GHz at ff, code 8 0.80 GHz); a faster slot fails below
    parts = []
    for half, step in ((range(0, 8), 14e-12), (range(8, 16), 22e-12)):
        part = [c for c in codes if c in half]
        if part:
            plan, t_stop = sweep_plan(part, vs, slot_of)
            parts.append((part[0], plan, t_stop, step))

    # run the two halves side by side (one ngspice thread each), so the loop bench's wall time
    # stays inside its limit
    def run(part):
        first, plan, t_stop, step = part
        out = f"sweep_{first}.txt"
        ld.run_ngspice(sweep_deck(includes, vdd, plan, t_stop, step, out), folder,
                       f"sweep_{first}")
        return out

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        outs = list(pool.map(run, parts))
    for (first, plan, t_stop, step), out in zip(parts, outs):
        w = meas.read_wrdata(os.path.join(folder, out))
        d = meas.differential(w, "v(o0p)", "v(o0n)")
        for c, v, t0, length in plan:
            settle = 2.0 * slowest(c, vs.index(v))
            f = bf.whole_cycle_frequency(w["time"], d, t0 + settle, t0 + length)
            if f * step * 50 > 1:
                raise RuntimeError(f"code {c} at {f/1e6:.0f} MHz gets fewer than 50 steps a cycle")
            curves.setdefault(c, []).append(f)
        os.remove(os.path.join(folder, out))
    return vs, curves


def lock_point(vdd, vs, curves, f_target=F_LOCK):
    """The logic's band for f_target (the slowest whose f at vmid reaches f_target x 65/64) and
    the vctrl that gives f_target on its curve."""
    k_mid = vs.index(vdd / 2) if vdd / 2 in vs else int(np.argmin([abs(v - vdd / 2) for v in vs]))
    table = {c: f[k_mid] for c, f in curves.items()}
    code = ld.choose_band(table, f_target * BAND_MARGIN)
    # with some codes swept, a slower code than the last swept one might also reach the target
    if code == max(table) and code < 15:
        raise RuntimeError(f"the rule's band for {f_target/1e6:.0f} MHz is code {code}, the "
                           "slowest swept: sweep the slower codes too")
    return code, ld.invert_curve(vs, curves[code], f_target)


# ---------------------------------------------------------------- ISF, lag, start, divider

ISF_KICKS = 20
KICK_Q = 4e-15           # at most ~2 ps of shift: linear, yet far above the time step's error
KICK_RISE = 10e-12
KICK_FLAT = 30e-12
T_KICK0 = 20e-9          # the ring's start and its tuning path have settled
KICK_SPACING = 3         # cycles from one kick to the next
LAG_DV = 0.02            # the vctrl step of the lag run
LAG_CLEAR = 4            # cycles from the last kick to the step
LAG_STEPS = 60           # time steps a cycle with no kicks: frequency alone is measured, at
                         # the loop bench's step for the whole top (its frequency moves by about
                         # 0.05 % between 50 and 60 steps a cycle at ss)
LAG_SPAN = 20e-9
LAG_SETTLED = 15e-9      # from the step to the settled frequency
ISF_STEPS = 100          # time steps a cycle
BIAS_PHASES = 8         # bias points of the cycle for .noise
ISF_SAVE = ("v(o0p)", "v(o0n)", "v(o45p)", "v(o45n)", "v(fb)", "v(ring_en)", "i(vstep)")


def isf_deck(includes, vdd, code, vctrl, kicks, t_step, t_stop, saves=ISF_SAVE, steps=ISF_STEPS):
    """The loaded ring (real divider, N = 8) at the lock point: released from the kicked state at
    RING_EN, charge kicks on o0p, then a vctrl step through 100 ohm."""
    b = bits(code, 4)
    lines = ["* Avequad model bench: ring ISF kicks, tuning-path lag, start, divider delay"]
    lines += includes + ring_lines(vdd, real_div=True, locked=True)
    lines += [f"vring_en ring_en 0 pwl(0 0 {RING_EN:.4g} 0 {RING_EN + EDGE:.4g} {vdd})"]
    lines += [f"vb{k} b{k} 0 {vdd * b[k]}" for k in range(4)]
    lines += [f"vstep vs 0 pwl(0 {vctrl:.5f} {t_step:.6g} {vctrl:.5f} {t_step + EDGE:.6g}"
              f" {vctrl + LAG_DV:.5f})", "rstep vs vctrl 100"]
    pts = [(0, 0)]
    amp = KICK_Q / (KICK_FLAT + KICK_RISE)
    for t in kicks:
        pts += [(t, 0), (t + KICK_RISE, amp), (t + KICK_RISE + KICK_FLAT, amp),
                (t + 2 * KICK_RISE + KICK_FLAT, 0)]
    # bench stimulus: the kick charge into o0p
    lines.append(f"ikick 0 o0p {pwl(pts)}")
    step = 1 / F_LOCK / steps
    save = " ".join(saves)
    lines += [".options klu", ".save " + save, f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata isf.txt " + save, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_dynamics(includes, folder, vdd, code, vctrl, bias_nets=(), div_pair=None, isf=True,
                  f_run_at=None):
    """ISF from the kicks, tuning-path lag and v2i input charge, ring start, divider delay; with
    bias_nets, the bias points of the ring's o0p devices over one cycle (those nets' voltages),
    and with div_pair (div's two nets that drive its output stage), that stage's input slew.
    The kicks also give the tuning path 100 ns to settle before the step; without them
    (isf=False) the step comes as late, the ring left alone and run at LAG_STEPS a cycle."""
    period = 1 / F_LOCK
    count = ISF_KICKS if isf else 0
    kicks = [T_KICK0 + k * (KICK_SPACING + 1 / ISF_KICKS) * period for k in range(ISF_KICKS)]
    t_step = kicks[-1] + LAG_CLEAR * period
    kicks = kicks[:count]
    t_stop = t_step + LAG_SPAN
    bias_names = [f"v({n})" for n in bias_nets]
    pair_names = [f"v(xdiv.{n})" for n in div_pair] if div_pair else []
    saves = list(ISF_SAVE) + [n for n in bias_names + pair_names if n not in ISF_SAVE]
    ld.run_ngspice(isf_deck(includes, vdd, code, vctrl, kicks, t_step, t_stop, saves,
                            steps=ISF_STEPS if isf else LAG_STEPS), folder, "isf")
    w = meas.read_wrdata(os.path.join(folder, "isf.txt"))
    t = w["time"]
    d0 = meas.differential(w, "v(o0p)", "v(o0n)")
    out = {}

    # start: ring_en to the first cycle of settled swing and period
    t_en = meas.crossings(t, w["v(ring_en)"], vdd / 2, "rise")[0]
    out["ring_start_s"] = bf.start_time(t, d0, t_en, T_KICK0 - 5e-9, T_KICK0)

    # divider delay: o45's rising crossing to the next fb edge
    o45 = meas.differential(w, "v(o45p)", "v(o45n)")
    out["div_delay_s"] = bf.edge_delay(t, o45, w["v(fb)"], vdd / 2, 10e-9, t_stop)
    # fb rises after the retiming latch's output (R) rises: its slew at the output stage
    if div_pair:
        r_diff = meas.differential(w, *pair_names)
        out["div_slew_v_s"] = bf.slew(t, r_diff, 0.0, 10e-9, t_stop, "rise")

    # ISF from the kicks
    if kicks:
        out.update(bf.isf_from_kicks(t, d0, w["v(o0p)"], kicks, KICK_Q,
                                     KICK_RISE + KICK_FLAT / 2, t_end=t_step))

    # lag: frequency per cycle around the step, the first-order lag of equal area
    tc, fc = bf.cycle_frequencies(t, d0, t_step - 3.5 * period, t_stop)
    out["lag_s"] = bf.step_lag(tc, fc, t_step + EDGE / 2, t_step + LAG_SETTLED)
    out["kv_hz_v"] = (np.mean(fc[tc > t_step + LAG_SETTLED]) - np.mean(fc[tc < t_step])) / LAG_DV
    # v2i input charge through the step's resistor, less the vctrl wire estimate
    q = bf.integrate(t, w["i(vstep)"], t_step - 0.1e-9, t_step + 2e-9)
    out["c_v2i_f"] = -q / LAG_DV - 5e-15

    # bias points of the o0p devices, one cycle before the first kick
    if bias_names:
        out["bias_points"] = bf.cycle_points(t, d0, {n: w[n] for n in bias_names},
                                             T_KICK0 - 3 * period, T_KICK0, BIAS_PHASES)
    # the frequency over the 8 cycles before f_run_at, else the 5 before the first kick or the
    # step: the ring still creeps for tens of nanoseconds after its start
    t_run, cycles = (f_run_at, 8) if f_run_at else (T_KICK0 if kicks else t_step, 5)
    out["f_run_hz"] = meas.frequency(t, d0, 0.0, t0=t_run - cycles * period, t1=t_run)
    os.remove(os.path.join(folder, "isf.txt"))
    return out


# ---------------------------------------------------------------- pump, filter, PFD, preset

DIODE = "sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"
NOISE_SWEEP = "dec 10 1k 1g"
# the band over which a timing noise source is averaged into a white PSD: the loop's, where the
# closed loop passes it to the output
TIMING_BAND = (10e3, 4e6)
CP_POINTS = 7


def read_columns(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by header name."""
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    if len(rows) < 2:
        raise RuntimeError(f"{path}: no data")
    names, body = rows[0], rows[1:]
    if any(len(r) != len(names) for r in body):
        raise RuntimeError(f"{path}: ragged rows")
    data = np.array(body, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: NaN or infinity")
    return {n: data[:, k] for k, n in enumerate(names)}


def pump_deck(includes, vdd, vctrl_lock):
    """Icp up and down over the window, the idle leakage into vctrl, and the pump's output current
    noise with up and dn both on (four pumps on one bias block; lpf with preset low on the idle
    pump's vctrl).

    In lock up and dn are both on through the reset pulse, so the noise that reaches vctrl is that
    of Iup - Idn. The bias block's and the PMOS reference's noise is common to both sides and
    cancels there; the noise of one side alone would count it."""
    lo, hi = WINDOW_EDGE, vdd - WINDOW_EDGE
    st = (hi - lo) / (CP_POINTS - 1)
    return [
        f"vdd vdd 0 {vdd}", f"vh hi 0 {vdd}", "vl lo 0 0",
        "xb vdd 0 vdd ib1 ib2 ib3 ib4 ib5 bias",
        f"xl5 ib5 ib5 vdd vdd {DIODE}",
        "cwib1 ib1 0 5f", "cwib2 ib2 0 5f", "cwib3 ib3 0 5f", "cwib4 ib4 0 5f",
        # one control voltage for the four pumps: a bench source and three copies of it
        f"vvc vcs 0 dc {vctrl_lock:.5f} ac 1",
        "evd vcd 0 vcs 0 1", "evi vci 0 vcs 0 1", "evb vcb 0 vcs 0 1",
        # ammeter of the pump with both sides on and its 1 ohm transresistance for .noise
        "vamb vcb vcbb 0", "hb nb 0 vamb 1",
        "xup  vdd 0 hi ib1 hi lo lo hi vcs hi cp",
        "xdn  vdd 0 hi ib2 lo hi hi lo vcd hi cp",
        "xidle vdd 0 hi ib3 lo hi lo hi vci hi cp",
        "xboth vdd 0 hi ib4 hi lo hi lo vcbb hi cp",
        lpf_line(includes, "xlpf", {"vdd": "vdd", "vss": "0", "preset": "lo", "preset_top": "lo",
                                    "preset_bottom": "lo", "vctrl": "vci"}),
        ".options sparse",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        # the stop a tenth of a step past the top keeps the top point from rounding away
        f"dc vvc {lo:.5f} {hi + st / 10:.5f} {st:.6f}",
        "let iup = i(vvc)", "let idn = -i(evd)", "let ileak = i(evi)",
        "wrdata cp_dc.txt iup idn ileak",
        "destroy all",
        f"noise v(nb) vvc {NOISE_SWEEP}", "wrdata cp_noise.txt noise1.onoise_spectrum",
        ".endc", ".end"]


def lpf_deck(includes, vdd):
    """AC current into vctrl of the filter (preset low) with the pump on it, enabled with up and dn
    off, so that C2 holds the pump's capacitance on vctrl too; 10 Mohm sets the DC level, and its
    conductance leaves the fit's capacitances as they are."""
    return [f"vdd vdd 0 {vdd}", f"vh hi 0 {vdd}", "vl lo 0 0", f"vm vm 0 {vdd / 2}",
            "rdc vm vctrl 10meg", "iac 0 vctrl dc 0 ac 1",
            "xb vdd 0 vdd ib1 ib2 ib3 ib4 ib5 bias",
            *(f"xl{k} ib{k} ib{k} vdd vdd {DIODE}" for k in range(2, 6)),
            wired_instance(includes, "cp", "xcp", {"vdd": "vdd", "vss": "0", "en": "hi", "ib": "ib1",
                                                   "up": "lo", "upb": "hi", "dn": "lo", "dnb": "hi",
                                                   "vctrl": "vctrl", "lock": "hi"}),
            lpf_line(includes, "xlpf", {"vdd": "vdd", "vss": "0", "preset": "lo",
                                        "preset_top": "lo", "preset_bottom": "lo",
                                        "vctrl": "vctrl"}),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "ac dec 20 1k 1g", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
            "wrdata lpf_ac.txt zr zi", ".endc", ".end"]


# edge errors (ref ahead of fb) between which late's threshold is bisected: it lies near
# 225 ps at ff, 255 ps at tt and 300 ps at ss
LATE_RANGE = (150e-12, 500e-12)
LATE_STEPS = 4
T_Q0 = (34.5e-9, 64.5e-9)                       # the fourth to sixth cycles
T_LATE = 24.5e-9        # late of the second cycle is read before the third


def pfd_deck(vdd, vctrl_lock, errors, t_stop, probes=""):
    """PFD loaded by its pump, one channel an edge error (ref ahead of fb), edges through
    100 ohm, the pumps' vctrl at the lock point, at the loop bench's own transient options.

    The flip-flops are held reset through the operating point: with one of them set there, the
    pump's dum follower starts off by the pump current and needs ~100 ns to return (benches/
    pumpq.sp waits for it); from reset the net charge a cycle is within 1 % of its settled value
    after three cycles."""
    lines = [f"vdd vdd 0 {vdd}", "xb vdd 0 vdd ib0 ib1 ib2 ib3 ib4 bias"]
    lines += [f"xl{k} ib{k} ib{k} vdd vdd {DIODE}" for k in range(len(errors), 5)]
    for k, e in enumerate(errors):
        vc = f"{vctrl_lock:.5f}"
        lines += [
            f"vr{k} rs{k} 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)", f"rr{k} rs{k} ref{k} 100",
            f"vf{k} fs{k} 0 pulse(0 {vdd} {5e-9 + e:.4g} 100p 100p 4.9n 10n)",
            f"rf{k} fs{k} fb{k} 100",
            f"xp{k} vdd 0 ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} late{k} pfd",
            f"xc{k} vdd 0 vdd ib{k} up{k} upb{k} dn{k} dnb{k} vc{k} vdd cp",
            f"vct{k} vc{k} 0 {vc}"]
        lines += [f"cw{n}{k} {n}{k} 0 5f" for n in ("up", "upb", "dn", "dnb", "ib")]
        lines.append(f".ic v(xp{k}.rstb)=0")
    save = " ".join(f"v(up{k}) v(dn{k}) v(late{k}) i(vct{k})" for k in range(len(errors)))
    save += probes
    lines += [".options " + ld.TRAN_OPTIONS, f".save {save}", f".tran 20p {t_stop:.4g} 0 20p",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata pfd.txt {save}", ".endc", ".end"]
    return lines


# The charge table of pump_linearity: 21 edge errors, one a reference cycle after LINEARITY_SETTLE
# cycles at the first (the pump's own state takes about five cycles to follow a jump in error)
LINEARITY_ERRORS = tuple(k * 4e-12 for k in range(-10, 11))
LINEARITY_SETTLE = 8
LINEARITY_SPAN = 8e-12
# The settling run's step, the coarser of the loop bench's two: the table must be straight at it
LINEARITY_STEP = 25e-12
T_EDGE0 = 5e-9          # the first reference edge; the rest follow a period apart
T_BEFORE = 2e-9         # a cycle's charge window opens this long before its reference edge


def linearity_deck(includes, vdd, vctrl_lock, errors=LINEARITY_ERRORS, settle=LINEARITY_SETTLE):
    """PFD, pump and filter (preset low) at the loop bench's own transient setting; fb's edge
    error (ref ahead of fb) steps through errors, one a cycle, after settle cycles at the first.
    An ammeter sits between the pump and vctrl. Returns the lines and the start of each table
    cycle's charge window."""
    edges = [errors[0]] * settle + list(errors)
    fb = ["0 0"]
    for k, e in enumerate(edges):
        t = T_EDGE0 + k * ld.T_REF + e
        fb += [f"{t:.7g} 0", f"{t + 100e-12:.7g} {vdd}", f"{t + 5e-9:.7g} {vdd}",
               f"{t + 5.1e-9:.7g} 0"]
    starts = [T_EDGE0 + (settle + k) * ld.T_REF - T_BEFORE for k in range(len(errors))]
    t_stop = starts[-1] + ld.T_REF + 1e-9
    lines = [f"vdd vdd 0 {vdd}", "vlo lo 0 0", "xb vdd 0 vdd ib0 ib1 ib2 ib3 ib4 bias",
             *(f"xl{k} ib{k} ib{k} vdd vdd {DIODE}" for k in range(1, 5)),
             f"vr rs 0 pulse(0 {vdd} {T_EDGE0:.4g} 100p 100p 4.9n {ld.T_REF:.4g})",
             "rr rs ref 100", f"vf fs 0 pwl({' '.join(fb)})", "rf fs fb 100",
             "xp vdd 0 ref fb up upb dn dnb late pfd",
             wired_instance(includes, "cp", "xc", {"vdd": "vdd", "vss": "0", "en": "vdd",
                                                   "ib": "ib0", "up": "up", "upb": "upb",
                                                   "dn": "dn", "dnb": "dnb", "vctrl": "cpo",
                                                   "lock": "vdd"}),
             "vam cpo vctrl 0",
             lpf_line(includes, "xlpf", {"vdd": "vdd", "vss": "0", "preset": "lo",
                                         "preset_top": "lo", "preset_bottom": "lo",
                                         "vctrl": "vctrl"}),
             *(f"cw{n} {n} 0 5f" for n in ("up", "upb", "dn", "dnb", "ib0")),
             f".ic v(xp.rstb)=0 v(vctrl)={vctrl_lock:.5f} v(xlpf.vc1)={vctrl_lock:.5f}",
             ".options " + ld.TRAN_OPTIONS, ".save i(vam)",
             f".tran {LINEARITY_STEP:.4g} {t_stop:.4g} 0 {LINEARITY_STEP:.4g}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "let points = length(time)", "echo \"linearity_points = $&points\"",
             "wrdata linearity.txt i(vam)", ".endc", ".end"]
    return lines, starts


def linearity_figures(includes, folder, vdd, vctrl):
    """pump_linearity: the charge table, its local slopes over LINEARITY_SPAN against its
    least-squares slope, and the log's text."""
    lines, starts = linearity_deck(includes, vdd, vctrl)
    text = run_deck(includes, folder, "linearity", "* Avequad model bench: pump charge table",
                    lines)
    points = parse_figure(text, "linearity_points")
    w = meas.read_wrdata(os.path.join(folder, "linearity.txt"))
    charges = [bf.integrate(w["time"], w["i(vam)"], a, a + ld.T_REF) for a in starts]
    os.remove(os.path.join(folder, "linearity.txt"))
    r = meas.charge_linearity(LINEARITY_ERRORS, charges, LINEARITY_SPAN)
    text = (f"charge a cycle " + " ".join(f"{q*1e15:.2f}" for q in charges) + " fC at "
            f"{LINEARITY_ERRORS[0]*1e12:.0f}..{LINEARITY_ERRORS[-1]*1e12:.0f} ps in "
            f"{(LINEARITY_ERRORS[1] - LINEARITY_ERRORS[0])*1e12:.0f} ps steps (ref ahead of fb "
            f"positive; {ld.TRAN_OPTIONS}, {LINEARITY_STEP*1e12:.0f} ps step, {points:.0f} "
            f"points); least-squares slope {r['slope']*1e3:.4f} fC/ps, local slopes over "
            f"{LINEARITY_SPAN*1e12:.0f} ps " + " ".join(f"{x*1e3:.3f}" for x in r["local"])
            + f"; largest departure {r['departure_pct']:.1f} % from {r['worst_at']*1e12:.0f} ps")
    return r["departure_pct"], text


PRESET_EDGE = 20e-9
PRESET_STOP = 1.2e-6


PRESETS = {"mid": ("lo", "lo", 0.0), "top": ("hi", "lo", 0.0), "bottom": ("lo", "hi", 1.0)}


def preset_deck(includes, vdd, selects):
    """The vctrl net as in the top (lpf, cp with en low, v2i), a copy a preset: preset rising at
    20 ns through 100 ohm and two kit inverters (the preset bench's method), mid and top from
    0 V, bottom from vdd. selects: the presets this lpf has."""
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vps ps 0 pulse(0 {vdd} {PRESET_EDGE - 0.1e-9:.4g} 80p 80p 10u 20u)", "rps ps p0 100",
        "xp0 p0 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_1",
        "xp1 p1 0 0 vdd vdd pre sky130_fd_sc_hd__inv_2",
        "vlo lo 0 0", f"vhi hi 0 {vdd}"]
    ics, probes = [], []
    for name in selects:
        top, bottom, start = PRESETS[name]
        n = name[0]
        lines += [
            # integ's centre current into each itr input
            f"ii{n}1 vdd it{n}1 2u", f"ii{n}2 vdd it{n}2 2u",
            f"xb{n} vdd 0 hi ibcp{n} ibv2i{n} i{n}3 i{n}4 i{n}5 bias",
            f"x{n}3 i{n}3 i{n}3 vdd vdd {DIODE}", f"x{n}4 i{n}4 i{n}4 vdd vdd {DIODE}",
            f"x{n}5 i{n}5 i{n}5 vdd vdd {DIODE}",
            f"xcp{n} vdd 0 lo ibcp{n} lo hi lo hi vc{n} lo cp",
            lpf_line(includes, f"xlp{n}", {"vdd": "vdd", "vss": "0", "preset": "pre",
                                          "preset_top": top, "preset_bottom": bottom,
                                          "vctrl": f"vc{n}"}),
            f"xv2i{n} vdd 0 hi ibv2i{n} vc{n} it{n}1 it{n}2 bp{n}1 bn{n}1 bp{n}2 bn{n}2 bp{n}s"
            f" bn{n}s lo v2i",
            f"cwvc{n} vc{n} 0 5f"]
        ics += [f"v(vc{n})={vdd * start}", f"v(xlp{n}.vc1)={vdd * start}"]
        probes += [f"v(vc{n})", f"v(xlp{n}.vc1)"]
    lines += [".ic " + " ".join(ics), ".options method=trap", f".tran 1n {PRESET_STOP:.4g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata preset.txt " + " ".join(probes), ".endc", ".end"]
    return lines


# ---------------------------------------------------------------- noise copies from the netlist

RING_CELL = "ring"
COPY_TAP = "o0p"                # its devices stand for each of the ring's eight nodes
RING_PATH_NAMES = ("fast_p", "fast_n", "starved_p", "starved_n", "cross_p", "cross_n")
HALVES = {"12": ("vbp12", "vbn12"), "34": ("vbp34", "vbn34")}
REPLICA_TAPS = {"12": "o45p", "34": "o0p"}
DIV_CELL = "div"
DIV_OUTPUT = "fb"
# div's ib in the copy: the bias block's 10 uA output
IB_DIV = 10e-6

# The tuning deck's devices by instance path. A top-level name ending in '*' is a prefix; v2i's
# devices go by the prefix of their own name (longest first). Counted: the tuning path's
# blocks. Taken out: the replica sources and the ring held at 0 V (ring devices, counted in the
# ring's own part) and the blocks that only load the taps or stand in for a bias receiver.
V2I_PARTS = {name: group for group, names in {
    "v2i_fast_core": ("xmei", "xmep", "xmlki", "xmlkp", "xmpb", "xrib", "xcib", "xmbpn", "xmbpp",
                      "xmoffb", "xmi0f", "xmiff", "xmn1f", "xrnf", "xmcf", "xmn2f", "xrn2f",
                      "xmio2f", "xmp1f", "xrpf", "xmenf", "xmd1f", "xmd1mf", "xmd2f"),
    "v2i_slow_core": ("xmi0s", "xmifs", "xmn1s", "xrns", "xmcs", "xmn2s", "xrn2s", "xmio2s",
                      "xmp1s", "xrps", "xmens", "xmd1s", "xmd1ms", "xmd2s", "xmts"),
    "slow_filter": ("xmps", "xmcsl", "xmns", "xrsp", "xrsn", "xcns", "xmspn", "xmspp", "xmsnn",
                    "xmsnp", "xmoffps", "xmoffns"),
    "half_bias": ("xmt12", "xmt34", "xmp12", "xmc12", "xmn12", "xmp34", "xmc34", "xmn34",
                  "xmoffp12", "xmoffp34", "xmoffn12", "xmoffn34"),
    "trim": ("xma12", "xmb12", "xma34", "xmb34"),
}.items() for name in names}
BODY_COPY = "xbodycopy"
TUNING_GROUPS = {
    "xbias": "bias", "xv2i": V2I_PARTS, "xint": "integrator",
    "xrep*": "replica", "xring": "ring_off",
    "xgil": "loads", "xdum": "loads", "xdum45": "loads", "xobi": "loads", "xobq": "loads",
    "xcpd": "loads", "xdivd": "loads", BODY_COPY + "*": "body_copies",
}
TUNING_COUNTED = ("bias", "v2i_fast_core", "v2i_slow_core", "slow_filter", "half_bias", "trim",
                  "integrator")
# taken out, and each must stay below LOADS_MAX of the counted noise over the band
TUNING_CHECKED = ("loads", "body_copies")
# the band where the tuning path's gain is the fast path's alone (the slow filter's pole sits
# near 20 kHz): every source is referred to vctrl through that gain, the one Kv counts
FAST_BAND = (1e6, 1e7)
# the model's jitter band, which each table must span, and the points the file carries
NOISE_BAND = (10e3, 40e6)
TABLE_SPAN = (1e3, 1e8)
LOADS_MAX = 0.01
BOLTZMANN = 1.380649e-23
# a body's impedance across its ends against its copy's resistance: above this, the injected
# current has missed the body (ngspice takes an end it does not know as a new node, which the
# deck's rshunt holds at 1e12 ohm)
BODY_Z_MAX = 1.01


def include_paths(includes):
    paths = []
    for line in includes:
        if line.lower().startswith(".include"):
            paths.append(line.split(None, 1)[1].strip().strip('"'))
    return paths


def netlist_of(includes):
    """The subcircuits of the bench's included netlists (signoff's cells file)."""
    texts = []
    for path in include_paths(includes):
        try:
            with open(path) as f:
                texts.append(f.read())
        except OSError as exc:
            raise RuntimeError(f"cannot read the included netlist {path}: {exc}") from exc
    return nc.read_subckts("\n".join(texts))


def ring_instance(vdd):
    lines = [line for line in ring_lines(vdd) if line.startswith("xring ")]
    if len(lines) != 1:
        raise RuntimeError("ring_lines holds no single xring instance")
    return lines[0]


def held_ring_lines(netlist, vdd, code, vctrl):
    """The tuning path as in lock with the ring on a bench supply at 0 V (the v2i bench's
    method: v2i sees only its starved sources' gates, and a running ring has no operating point
    for .noise or .ac), vctrl with an AC source of 1 V and the band bits. Returns the lines and
    each ring port's top-level net."""
    ports = nc.instance_nets(netlist, ring_instance(vdd))
    held = {p: ("vss" if p in ("vdd", "vss", "en") else n) for p, n in ports.items()}
    lines = [line for line in ring_lines(vdd, locked=True)
             if not line.startswith((".ic", "xring "))]
    lines.append("xring " + " ".join(held[p] for p in netlist.cell(RING_CELL).ports) + " ring")
    lines.append(f"vvctrl vctrl 0 dc {vctrl:.5f} ac 1")
    lines += [f"vb{k} b{k} 0 {vdd * b}" for k, b in enumerate(bits(code, 4))]
    return lines, ports


def ring_copy(netlist, vdd):
    """o0p's devices from the ring's netlist, and the top-level net of each ring port whose
    voltage sets them (the tap, its stage input and partner, the sources' gate lines)."""
    copy = nc.stage_copy(netlist, RING_CELL, COPY_TAP)
    top = nc.instance_nets(netlist, ring_instance(vdd))
    needed = [copy.tap, copy.stage_input, nc.partner_of(copy.tap)] + copy.source_gates()
    missing = [p for p in needed if p not in top]
    if missing:
        raise RuntimeError(f"o0p's devices take nets that are no ring ports: {missing}")
    return copy, {p: top[p] for p in needed}


def size_of(fet):
    keep = ("w", "l", "nf", "m")
    return " ".join(t for t in fet.params if t.split("=")[0].lower() in keep)


def describe_copy(copy):
    parts = [f"{name} {copy.paths[name].name} ({size_of(copy.paths[name])})"
             for name in RING_PATH_NAMES]
    for side in "pn":
        parts.append(f"{side} source" + ("s " if len(copy.sources[side]) > 1 else " ")
                     + ", ".join(f"{f.name} on {f.g} ({size_of(f)})"
                                 for f in copy.sources[side]))
    text = "; ".join(parts)
    if copy.left_out:
        text += "; left out " + ", ".join(f"{f.name} (gate {f.g})" for f in copy.left_out)
    return text


def ring_noise_deck(vdd, points, copy, nets):
    """Copies of o0p's devices held at each bias point of the cycle (drain, gate and source
    voltages from the transient); each path's drain current through its own ammeter."""
    lines = [f"vdd vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k"]
    partner = nc.partner_of(copy.tap)
    outputs = []
    for j, p in enumerate(points):
        lines += [f"vd{j} d{j} 0 {p[f'v({nets[copy.tap]})']:.5f}",
                  f"vg{j} g{j} 0 {p[f'v({nets[copy.stage_input]})']:.5f}",
                  f"vx{j} x{j} 0 {p[f'v({nets[partner]})']:.5f}"]
        lines += [f"vb{j}_{gate} b{j}_{gate} 0 {p[f'v({nets[gate]})']:.5f}"
                  for gate in copy.source_gates()]
        for name in RING_PATH_NAMES:
            node = f"a{j}_{name}"
            places = {copy.tap: node, copy.stage_input: f"g{j}", partner: f"x{j}"}
            places.update(nc.RAILS)
            device = copy.paths[name]
            if name.startswith("starved_"):
                side = name[-1]
                places[copy.nodes[side]] = f"s{j}_{name}"
                for k, source in enumerate(copy.sources[side]):
                    lines.append(source.line(f"xs{j}_{name}_{k}", {
                        copy.nodes[side]: f"s{j}_{name}", source.g: f"b{j}_{source.g}",
                        **nc.RAILS}))
            lines += [f"vam{j}_{name} d{j} {node} 0", device.line(f"xm{j}_{name}", places),
                      f"h{j}_{name} n{j}_{name} 0 vam{j}_{name} 1"]
            outputs.append((j, name))
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for j, name in outputs:
        lines += [f"noise v(n{j}_{name}) vin {NOISE_SWEEP}",
                  f"wrdata nz_{j}_{name}.txt noise1.onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return lines, outputs


def replica_sources(netlist, top):
    """Each half's replica: every source on one node of that half (REPLICA_TAPS), with the
    top-level nets of their gates (top: ring port -> net). A source on a line of the other
    half fails."""
    halves = {}
    for half, tap in REPLICA_TAPS.items():
        copy = nc.stage_copy(netlist, RING_CELL, tap)
        owners = {g: nc.half_of(g, HALVES) for g in copy.source_gates()}
        wrong = [g for g, h in owners.items() if h not in (half, None)]
        if wrong or half not in owners.values():
            raise RuntimeError(f"the sources on {tap} take {sorted(owners)}: {tap} is not a "
                               f"node of half {half}")
        missing = [g for g in owners if g not in top]
        if missing:
            raise RuntimeError(f"the sources on {tap} take nets that are no ring ports: {missing}")
        halves[half] = (copy, {g: top[g] for g in owners})
    return halves


def replica_lines(halves, rails=("vdd", "vss")):
    """The replicas with drains held at dmid, each half's current through two ammeters, and
    their mean over the halves on v(nrep) through 1/2 ohm transresistances: a source that
    reaches one half counts with that half's share of Kv."""
    lines, chain = [], []
    top_rails = dict(zip(("vdd", "vss"), rails))
    for half, (copy, gates) in halves.items():
        for side in "pn":
            drain = f"dr{side}{half}"
            for k, source in enumerate(copy.sources[side]):
                lines.append(source.line(f"xrep{half}{side}{k}", {
                    copy.nodes[side]: drain, source.g: gates[source.g], **top_rails}))
            # positive while the source conducts: into the NMOS drain, out of the PMOS drain
            ends = ("dmid", drain) if side == "n" else (drain, "dmid")
            lines.append(f"vam{side}{half} {ends[0]} {ends[1]} 0")
            chain.append(f"vam{side}{half}")
    nodes = [f"nrep{k}" for k in range(1, len(chain))] + ["nrep"]
    below = "0"
    for ammeter, node in zip(chain, nodes):
        lines.append(f"h{ammeter} {node} {below} {ammeter} {1 / len(halves)}")
        below = node
    return lines


def body_lines(bodies):
    """For each xhigh_po body: a current source across its two ends (AC off until its own run),
    and a copy of its resistor on followers of its nets' DC voltages with an AC source in series,
    whose current gives the resistance."""
    lines = []
    for k, body in enumerate(bodies):
        held = [f"bc{k}_{j}" for j in range(len(body.nets))]
        lines.append(f"ibody{k} {body.ends[0]} {body.ends[1]} dc 0 ac 0")
        lines += [f"ebody{k}_{j} {held[j] + ('s' if j == 0 else '')} 0 {net} 0 1"
                  for j, net in enumerate(body.nets)]
        lines.append(f"vbody{k} bc{k}_0s bc{k}_0 dc 0 ac 0")
        lines.append(" ".join([f"{BODY_COPY}{k}"] + held + [body.element.model]
                              + body.element.params))
    return lines


def body_control(bodies):
    """Control lines after the .noise run: 1 A across each body in turn (transfer to v(nrep)
    and its own ends' voltage), then every copy's conductance at 1 Hz."""
    lines = ["set wr_singlescale", "set wr_vecnames", "alter @vvctrl[acmag] = 0"]
    for k, body in enumerate(bodies):
        lines += [f"alter @ibody{k}[acmag] = 1", f"ac {NOISE_SWEEP}",
                  "let h = mag(v(nrep))", f"let z = mag(v({body.ends[0]}) - v({body.ends[1]}))",
                  f"wrdata body_{k}.txt h z", f"alter @ibody{k}[acmag] = 0", "destroy all"]
    if bodies:
        lines += [f"alter @vbody{k}[acmag] = 1" for k in range(len(bodies))]
        lines.append("ac lin 1 1 1")
        # the copy's r0 sits at -1 V: its current into the copy is -i(vbody)
        lines += [f"let g{k} = -real(i(vbody{k}))" for k in range(len(bodies))]
        lines.append("wrdata body_g.txt " + " ".join(f"g{k}" for k in range(len(bodies))))
    return lines


def tuning_noise_deck(netlist, kit, vdd, code, vctrl):
    """Noise of the tuning path (bias, v2i, integ's centre current) referred to vctrl, device
    by device: replicas of one node's starved sources of each half (drains held at vdd/2
    through ammeters), their mean current the output; the v2i loaded by the ring and the taps'
    next stages as in the top. The ring sits on a bench supply at 0 V (the v2i bench's method):
    v2i sees only its starved sources' gates, and a running ring has no operating point for
    .noise. Every kit xhigh_po resistor's body (kit: its subcircuits) gets its own AC run.
    Returns the lines and the bodies."""
    lines, ports = held_ring_lines(netlist, vdd, code, vctrl)
    lines += replica_lines(replica_sources(netlist, ports))
    bodies = nc.xhigh_po_bodies(netlist, kit, lines)
    lines += body_lines(bodies)
    lines += [f"vdm dmid 0 {vdd / 2}", ".options sparse rshunt=1e12",
              ".control", "set num_threads=1",
              # a summary point at every frequency: each device's own contribution
              f"noise v(nrep) vvctrl {NOISE_SWEEP} 1",
              "setplot noise1", "set filetype=ascii", "write tuning_noise.raw"]
    lines += body_control(bodies) + [".endc", ".end"]
    return lines, bodies


def simulated_kelvin(log):
    """The temperature of every analysis in an ngspice log; raises when there is none or they
    differ."""
    found = {float(m) for m in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise RuntimeError(f"tuning path: {len(found)} analysis temperatures in the log")
    return found.pop() + 273.15


def read_bodies(folder, bodies, f):
    """Each body's |H| (V at v(nrep) per A across it) at the frequencies f, and its copy's
    conductance. A body whose run is missing, garbled, on other frequencies or not across its
    body fails."""
    transfers, conductances = [], []
    if bodies:
        g = read_columns(os.path.join(folder, "body_g.txt"))
    for k, body in enumerate(bodies):
        path = os.path.join(folder, f"body_{k}.txt")
        if not os.path.exists(path):
            raise RuntimeError(f"xhigh_po body {body.name}: no transfer ({path})")
        ac = read_columns(path)
        if "h" not in ac or "z" not in ac or ac["h"].size != f.size \
                or np.any(np.abs(ac["frequency"] / f - 1) > 1e-6):
            raise RuntimeError(f"xhigh_po body {body.name}: its transfer is not on the .noise "
                               "run's frequencies")
        conductance = float(g.get(f"g{k}", [np.nan])[0])
        if not conductance > 0:
            raise RuntimeError(f"xhigh_po body {body.name}: its copy conducts {conductance} S")
        if ac["z"][0] * conductance > BODY_Z_MAX or not np.all(ac["h"] > 0):
            raise RuntimeError(f"xhigh_po body {body.name}: {ac['z'][0]:.3g} ohm across its ends "
                               f"for a {1 / conductance:.3g} ohm body: the current missed it")
        transfers.append(ac["h"])
        conductances.append(conductance)
    return transfers, conductances


def body_noise(transfers, conductances, kelvin):
    """Output PSD of each body: 4kT/R across it times |H|^2."""
    return [4 * BOLTZMANN * kelvin * g * np.asarray(h) ** 2
            for h, g in zip(transfers, conductances)]


def tuning_split(vectors, kv, bodies=()):
    """The tuning path's noise referred to vctrl, by group, as tables on the .noise run's
    frequencies: S_v (V^2/Hz), its bodies' part, and S_phi = Kv^2 S_v / f^2 of the free-running
    ring. bodies: (instance path, output PSD) of each xhigh_po body, added to its group. Returns
    the frequencies, the groups and the output's gain squared per volt of vctrl."""
    groups = nc.grouped_noise(vectors, TUNING_GROUPS)
    f = vectors["frequency"]
    fast = (f >= FAST_BAND[0]) & (f <= FAST_BAND[1])
    if not np.any(fast):
        raise RuntimeError("tuning path: no noise point in the fast path's band")
    band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
    if f[0] > NOISE_BAND[0] or f[-1] < NOISE_BAND[1]:
        raise RuntimeError(f"tuning path: the .noise run spans {f[0]:.3g} to {f[-1]:.3g} Hz, "
                           "not the jitter band")
    gain2 = float(np.median(vectors["onoise_spectrum"][fast] ** 2
                            / vectors["inoise_spectrum"][fast] ** 2))

    # Bodies: ngspice's .noise must not have counted them already
    in_noise = set(nc.device_noise(vectors))
    from_bodies = {}
    for path, psd in bodies:
        twice = [d for d in in_noise if nc.instance_path(d)[:len(path)] == list(path)
                 and nc.instance_path(d)[-1] == nc.BODY]
        if twice:
            raise RuntimeError(f"tuning path: .noise already counts {twice[0]}")
        g = nc.group_of(list(path), TUNING_GROUPS)
        groups[g] = groups.get(g, 0) + psd
        from_bodies[g] = from_bodies.get(g, 0) + psd

    missing = [g for g in TUNING_COUNTED if g not in groups]
    if missing:
        raise RuntimeError(f"tuning path: no device of {missing}")
    counted = sum(groups[g] for g in TUNING_COUNTED)
    for g in TUNING_CHECKED:
        if g in groups:
            share = float(np.max(groups[g][band] / counted[band]))
            if share > LOADS_MAX:
                raise RuntimeError(f"tuning path: {g} carries {share:.1%} of the counted noise; "
                                   "give it a group")
    out = {}
    for g, psd in groups.items():
        out[g] = {"sv": psd / gain2, "bodies": from_bodies.get(g, np.zeros_like(f)) / gain2,
                  "sphi": kv ** 2 * psd / gain2 / f ** 2}
    return f, out, gain2


def at_frequency(f, values, x):
    """A table's value at x, log-log between its points."""
    return float(np.exp(np.interp(np.log(x), np.log(f), np.log(values))))


def spot_text(f, psd, scale, unit):
    """A PSD's density at the SPOTS frequencies, as the log's text."""
    return (", ".join(f"{np.sqrt(at_frequency(f, psd, x)) * scale:.1f}" for x in SPOTS)
            + f" {unit} at " + ", ".join(f"{x / 1e6:g}" for x in SPOTS) + " MHz")


# ---------------------------------------------------------------- timing noise sources

def div_stage_lines(netlist, vdd):
    """div's output stage from its netlist (the devices from fb back to the retiming latch's
    outputs), its bias instance, a differential input at the latch's H level and fb's next
    stage. Returns the lines, the net where the stage switches and the pair's nets in div."""
    stage = nc.output_stage(netlist, DIV_CELL, DIV_OUTPUT)
    places = dict(nc.RAILS)
    places["en"] = "vdd"

    def place(net):
        if net not in places:
            places[net] = "dv_" + net
        return places[net]

    p, n = stage.pair
    lines = [f"vcm dv_cm 0 {vdd - 0.2}", "vdx dx 0 dc 0 ac 1",
             f"e{p} {place(p)} dv_cm dx 0 0.5", f"e{n} {place(n)} dv_cm dx 0 -0.5"]
    for inst in stage.bias:
        for net in inst.nets:
            place(net)
        lines.append(inst.line(f"x{DIV_CELL}_{inst.name}", places))
    if "ib" in places:
        lines.append(f"iib {places['ib']} 0 {IB_DIV}")
    for dev in stage.devices:
        for net in (dev.d, dev.g, dev.s, dev.b) if isinstance(dev, nc.Fet) else dev.nets:
            place(net)
        lines.append(dev.line(f"{dev.name[0]}{DIV_CELL}_{dev.name}", places))
    out = places[DIV_OUTPUT]
    # fb's next stage: the PFD's input inverter and fb's wire
    lines += [f"xfl {out} 0 0 vdd vdd fbl sky130_fd_sc_hd__inv_1", f"cwfb {out} 0 5f"]
    return lines, places[stage.first_cell_output], stage.pair


def timing_noise_deck(netlist, vdd):
    """Timing noise sources at their switching points, each a copy of the stage that sets the
    edge: the PFD's reference input (its two kit inverters and wire loads, spice/pfd.sp, the
    flip-flop's clock pin stood in for by an inv_1) driven through 100 ohm, and div's output
    stage from the netlist driven by a differential input at the H level. The PFD itself has
    no operating point at its input's switching point at ss: its flip-flops' clock sits half
    way and the solution falls into ngspice's pseudo-transient start."""
    half = vdd / 2
    div_lines, switching, _ = div_stage_lines(netlist, vdd)
    return [
        f"vdd vdd 0 {vdd}",
        f"vref rs 0 dc {half} ac 1", "rr rs ref 100",
        "xir1 ref 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1", "cwrefb refb 0 1.5f",
        "xir2 refb 0 0 vdd vdd refck sky130_fd_sc_hd__inv_2", "cwrefck refck 0 1.5f",
        "xirl refck 0 0 vdd vdd refl sky130_fd_sc_hd__inv_1"] + div_lines + [
        ".options sparse",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        # reference: the input level at which the PFD's first inverter sits at vdd/2
        "let trip = -1",
        f"dc vref 0 {vdd} 0.005",
        f"meas dc trip when v(refb)={half} cross=1",
        "if trip < 0", "  echo \"timing noise: no switching point of the reference input\"",
        "  quit 1", "end",
        "alter vref dc = $&trip",
        f"noise v(refb) vref {NOISE_SWEEP}", "wrdata ref_noise.txt noise1.inoise_spectrum",
        "destroy all",
        # divider: the differential input at which the stage's first inverter sits at vdd/2
        "let dtrip = -1",
        "dc vdx -0.1 0.1 0.001",
        f"meas dc dtrip when v({switching})={half} cross=1",
        "if dtrip < -0.5", "  echo \"timing noise: no switching point of the divider output\"",
        "  quit 1", "end",
        "alter vdx dc = $&dtrip",
        f"noise v({switching}) vdx {NOISE_SWEEP}", "wrdata div_noise.txt noise1.inoise_spectrum",
        "echo \"trip points: reference $&trip V, divider input $&dtrip V\"",
        "echo \"timing_trip_ref = $&trip\"",
        ".endc", ".end"]


# ---------------------------------------------------------------- runs

def run_deck(includes, folder, name, title, lines):
    return ld.run_ngspice("\n".join([title] + includes + lines) + "\n", folder, name)



def parse_figure(log, name):
    """The value of a 'name = number' line of an ngspice log; raises when there is none."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise RuntimeError(f"no {name} in the log")


def pump_figures(includes, folder, vdd, vctrl):
    run_deck(includes, folder, "pump", "* Avequad model bench: pump currents, leakage, noise",
             pump_deck(includes, vdd, vctrl))
    dc = read_columns(os.path.join(folder, "cp_dc.txt"))
    v = list(dc.values())[0]
    if len(v) < CP_POINTS:
        raise RuntimeError(f"pump: the sweep stopped after {len(v)} points")
    out = {"icp_points": v, "icp_up_a": dc["iup"], "icp_dn_a": dc["idn"],
           "leak_a": float(np.interp(vctrl, v, dc["ileak"]))}
    if min(out["icp_up_a"].min(), out["icp_dn_a"].min()) <= 0:
        raise RuntimeError("pump: a current of the wrong sign")
    # Noise of Iup - Idn with both on, as a table (the pump's sources sit behind its bias filters,
    # and no S + K/f follows them)
    n = read_columns(os.path.join(folder, "cp_noise.txt"))
    f = n["frequency"]
    span = (f >= TABLE_SPAN[0]) & (f <= TABLE_SPAN[1])
    if f[0] > NOISE_BAND[0] or f[-1] < NOISE_BAND[1]:
        raise RuntimeError("pump: the noise run does not span the jitter band")
    out["cp_noise_a2_hz"], out["cp_flicker_a2"] = 0.0, 0.0
    out["cp_noise_f_hz"] = f[span]
    table = n["noise1.onoise_spectrum"][span] ** 2
    if not np.all(np.isfinite(table)) or table.min() <= 0:
        raise RuntimeError("pump: the noise of Iup - Idn is missing or not positive")
    out["cp_noise_table_a2_hz"] = table
    return out


def lpf_figures(includes, folder, vdd):
    run_deck(includes, folder, "lpf", "* Avequad model bench: loop filter impedance",
             lpf_deck(includes, vdd))
    z = read_columns(os.path.join(folder, "lpf_ac.txt"))
    r, c1, c2 = bf.rc_filter(z["frequency"], z["zr"] + 1j * z["zi"], 1e3, 20e6)
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}


# ---------------------------------------------------------------- fast and slow tuning paths

SPLIT_TAP = "o0p"           # stage 4, side a
SPLIT_SWEEP = "dec 20 100 100meg"
# The fit's band holds the slow pole (near 20 kHz) and both plateaus. Above 0.5 MHz the fast
# path's own delay (about 6 ns, which the model takes from lag_s) turns the phase by more than a
# degree and would leave a residual of a few percent.
SPLIT_FIT = (100, 5e5)
SPLIT_RESIDUAL = 0.01       # the largest |H - fit| over the band, a share of H0
SPLIT_KEYS = ("kv_fast_ratio", "slow_tau_s", "icp_acq_ratio")


def wired_instance(includes, cell, inst, nets):
    """An instance of cell, its ports by name from nets; a port the bench does not wire fails."""
    ports = subckt_ports(includes, cell)
    missing = [q for q in ports if q not in nets]
    if missing:
        raise RuntimeError(f"{cell} port(s) {missing} not wired by the bench")
    return f"{inst} " + " ".join(nets[q] for q in ports) + f" {cell}"


def split_sources(netlist):
    """The starved sources of o0p's stage: every device whose drain is one of its two starved
    nodes, fast and slow alike, from the ring the bench simulates."""
    copy = nc.stage_copy(netlist, "ring", SPLIT_TAP)
    ports = netlist.cell("ring").ports
    for side in "pn":
        for fet in copy.sources[side]:
            if fet.g not in ports:
                raise RuntimeError(f"starved source {fet.describe()}: its gate is no ring port")
    return copy


def split_deck(netlist, vdd, copy, code, vctrl):
    """AC from vctrl to the current of copies of o0p's starved sources (drains held at vdd/2
    through an ammeter a side), lock high, the v2i loaded as in the top.

    The ring sits on a bench supply at 0 V, as in the tuning noise deck: a running ring has no
    operating point. Its gates load the lines (and are the slow filter's capacitor) at other
    biases than in a running ring: the PMOS slow sources are depleted rather than inverted, so
    the PMOS line's tau reads about 15 % short, and the fit's slow_tau_s about 7 % short at ss
    (design note "Model against transistors", fifth attempt)."""
    lines, top = held_ring_lines(netlist, vdd, code, vctrl)

    # Copy each source with its own parameters, its drain on the side's held node
    for side, node in copy.nodes.items():
        for k, fet in enumerate(copy.sources[side]):
            lines.append(fet.line(f"xsplit_{side}{k}", {node: f"dsplit_{side}", fet.g: top[fet.g],
                                                        fet.s: top[fet.s], fet.b: top[fet.b]}))
    lines += ["vsplit_p dsplit_p dmid 0", "vsplit_n dmid dsplit_n 0", f"vmid dmid 0 {vdd / 2}",
              ".options sparse rshunt=1e12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "let ip = i(vsplit_p)", "let in = i(vsplit_n)",
              "echo \"split_ip_a = $&ip\"", "echo \"split_in_a = $&in\"",
              f"ac {SPLIT_SWEEP}",
              "let h = i(vsplit_p) + i(vsplit_n)", "let hr = real(h)", "let hi = imag(h)",
              "wrdata split_ac.txt hr hi", ".endc", ".end"]
    return lines


def split_figures(includes, folder, vdd, code, vctrl):
    """kv_fast_ratio and slow_tau_s from the fit of the sources' transconductance, and the
    log's text."""
    netlist = netlist_of(includes)
    copy = split_sources(netlist)
    text = run_deck(includes, folder, "split", "* Avequad model bench: fast and slow tuning paths",
                    split_deck(netlist, vdd, copy, code, vctrl))
    i_p, i_n = parse_figure(text, "split_ip_a"), parse_figure(text, "split_in_a")
    if min(i_p, i_n) <= 0:
        raise RuntimeError(f"split: the copied sources carry {i_p:.3g} A and {i_n:.3g} A")
    ac = read_columns(os.path.join(folder, "split_ac.txt"))
    fit = bf.two_path_fit(ac["frequency"], ac["hr"] + 1j * ac["hi"], *SPLIT_FIT, SPLIT_RESIDUAL)
    os.remove(os.path.join(folder, "split_ac.txt"))
    sources = ", ".join(f"{fet.name} on {fet.g}" for side in "pn" for fet in copy.sources[side])
    text = (f"{sources} ({copy.nodes['p']}, {copy.nodes['n']}; {i_p*1e6:.1f} and "
            f"{i_n*1e6:.1f} uA): {fit['h0']*1e6:.1f} uA/V from vctrl at DC, fast share "
            f"{fit['rho']:.4f}, slow pole {1 / (2 * np.pi * fit['tau']) / 1e3:.2f} kHz (tau "
            f"{fit['tau']*1e6:.3f} us); largest residual {fit['residual']:.2%} of H0 over "
            f"{SPLIT_FIT[0]:.0f} Hz to {SPLIT_FIT[1]/1e3:.0f} kHz")
    return {"kv_fast_ratio": fit["rho"], "slow_tau_s": fit["tau"]}, text


def acquisition_pump_deck(includes, vdd):
    """Icp up and down over the window with lock low, then with lock high (alter): one pump a
    direction, so both states share its bias and devices."""
    lo, hi = WINDOW_EDGE, vdd - WINDOW_EDGE
    st = (hi - lo) / (CP_POINTS - 1)
    pump = {"vdd": "vdd", "vss": "0", "en": "hi", "lock": "lk"}
    sweep = f"dc vvc {lo:.5f} {hi + st / 10:.5f} {st:.6f}"
    return [
        f"vdd vdd 0 {vdd}", f"vh hi 0 {vdd}", "vl lo 0 0", "vlock lk 0 0",
        "xb vdd 0 vdd ib1 ib2 ib3 ib4 ib5 bias",
        f"xl3 ib3 ib3 vdd vdd {DIODE}", f"xl4 ib4 ib4 vdd vdd {DIODE}",
        f"xl5 ib5 ib5 vdd vdd {DIODE}", "cwib1 ib1 0 5f", "cwib2 ib2 0 5f",
        f"vvc vcs 0 dc {lo:.5f}", "evd vcd 0 vcs 0 1", "vamu vcs vcu 0", "vamd vcd vcdd 0",
        wired_instance(includes, "cp", "xup", dict(pump, ib="ib1", up="hi", upb="lo", dn="lo",
                                                   dnb="hi", vctrl="vcu")),
        wired_instance(includes, "cp", "xdn", dict(pump, ib="ib2", up="lo", upb="hi", dn="hi",
                                                   dnb="lo", vctrl="vcdd")),
        ".options sparse",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        sweep, "let iup = -i(vamu)", "let idn = i(vamd)", "wrdata cp_acquire.txt iup idn",
        f"alter vlock dc = {vdd}",
        sweep, "let iup = -i(vamu)", "let idn = i(vamd)", "wrdata cp_locked.txt iup idn",
        ".endc", ".end"]


def acquisition_figures(includes, folder, vdd, vctrl):
    """icp_acq_ratio (Icp with lock low over Icp with lock high, at vctrl) and the log's text."""
    run_deck(includes, folder, "cp_acquire", "* Avequad model bench: pump current by lock state",
             acquisition_pump_deck(includes, vdd))
    acquire = read_columns(os.path.join(folder, "cp_acquire.txt"))
    locked = read_columns(os.path.join(folder, "cp_locked.txt"))
    v = list(acquire.values())[0]
    if len(v) < CP_POINTS or not np.array_equal(v, list(locked.values())[0]):
        raise RuntimeError("pump by lock state: the two sweeps stopped early or differ")
    r = bf.pump_ratio(v, acquire["iup"], acquire["idn"], locked["iup"], locked["idn"], vctrl)
    text = (f"Icp with lock low over lock high at {vctrl:.3f} V: up {r['up']:.4f}, dn "
            f"{r['dn']:.4f} ({r['low']:.4f} to {r['high']:.4f} over {v[0]:.2f}..{v[-1]:.2f} V) "
            f"-> icp_acq_ratio {r['ratio']:.4f}")
    if "lock" not in subckt_ports(includes, "cp"):
        text += " (cp has no lock port: one pump current in both states)"
    return {"icp_acq_ratio": r["ratio"]}, text


def pfd_figures(includes, folder, vdd, vctrl, late=True):
    """PFD and pump at zero error (reset pulse, net charge a cycle) and, with late, the edge
    error that sets late (a bisection of LATE_STEPS runs)."""
    run_deck(includes, folder, "pfd_q0", "* Avequad model bench: PFD and pump at zero error",
             pfd_deck(vdd, vctrl, [0.0], T_Q0[1] + 0.1e-9, " v(ref0)"))
    w = meas.read_wrdata(os.path.join(folder, "pfd.txt"))
    t = w["time"]
    up = bf.pulse_widths(t, w["v(up0)"], vdd / 2, T_Q0[0] - 10e-9, T_Q0[1])
    dn = bf.pulse_widths(t, w["v(dn0)"], vdd / 2, T_Q0[0] - 10e-9, T_Q0[1])
    out = {"pfd_reset_s": float(min(up.mean(), dn.mean())),
           "pump_q0_c": bf.integrate(t, w["i(vct0)"], *T_Q0) / 3,
           "ref_t": t, "ref_v": w["v(ref0)"]}
    errors, flags = [], []
    lo, hi = LATE_RANGE
    for _ in range(LATE_STEPS if late else 0):
        e = (lo + hi) / 2
        run_deck(includes, folder, "pfd_late", "* Avequad model bench: late against edge error",
                 pfd_deck(vdd, vctrl, [e], T_LATE))
        w = meas.read_wrdata(os.path.join(folder, "pfd.txt"))
        fired = float(np.interp(T_LATE - 0.6e-9, w["time"], w["v(late0)"])) > vdd / 2
        errors.append(e)
        flags.append(fired)
        lo, hi = (lo, e) if fired else (e, hi)
    out["late_flags"] = list(zip(errors, flags))
    if late:
        out["late_tau_s"] = bf.threshold(errors, flags)
    os.remove(os.path.join(folder, "pfd.txt"))
    return out


def preset_figures(includes, folder, vdd):
    """Each preset's level and the slowest time constant (vctrl or the C1 node) of all."""
    ports = subckt_ports(includes, "lpf")
    selects = ["mid"] + [k for k in ("top", "bottom") if f"preset_{k}" in ports]
    run_deck(includes, folder, "preset", "* Avequad model bench: presets of vctrl",
             preset_deck(includes, vdd, selects))
    w = meas.read_wrdata(os.path.join(folder, "preset.txt"))
    out, taus = {}, []
    for name in selects:
        n = name[0]
        level, tau = bf.settle_fit(w["time"], w[f"v(vc{n})"], PRESET_EDGE)
        _, tau1 = bf.settle_fit(w["time"], w[f"v(xlp{n}.vc1)"], PRESET_EDGE)
        out["preset_v" if name == "mid" else f"preset_{name}_v"] = level
        taus += [tau, tau1]
    out["preset_tau_s"] = max(taus)
    return out


def noise_figures(includes, folder, vdd, dyn, temp_c):
    """S_phi of the ring by source (its own devices: ISF x .noise at the cycle's bias points, as
    a and b; each block of its tuning path through Kv, as a table) and the reference and divider
    timing noise."""
    netlist, copy, nets = dyn["netlist"], dyn["ring_copy"], dyn["ring_nets"]
    lines, outputs = ring_noise_deck(vdd, dyn["bias_points"], copy, nets)
    run_deck(includes, folder, "ring_noise", "* Avequad model bench: ring device noise", lines)
    m = len(dyn["bias_points"])
    white = np.zeros((len(RING_PATH_NAMES), m))
    flicker = np.zeros((len(RING_PATH_NAMES), m))
    for j, name in outputs:
        n = read_columns(os.path.join(folder, f"nz_{j}_{name}.txt"))
        k = RING_PATH_NAMES.index(name)
        white[k, j], flicker[k, j] = bf.white_flicker(n["frequency"],
                                                      n["noise1.onoise_spectrum"] ** 2)
    h = bf.sensitivity_at(dyn, [p["x"] for p in dyn["bias_points"]])
    a, b = bf.phase_noise_coefficients(h, white, flicker, nodes=len(TAPS))

    # The tuning path's noise moves the stages' currents: referred to vctrl, it modulates the
    # frequency through Kv like noise on vctrl itself. Each group goes to the model as its
    # table: a group behind a filter follows no S + K/f.
    kit = nc.kit_subckts(include_paths(includes), nc.XHIGH_PO)
    lines, bodies = tuning_noise_deck(netlist, kit, vdd, dyn["code"], dyn["vctrl"])
    text = run_deck(includes, folder, "tuning_noise", "* Avequad model bench: tuning path noise",
                    lines)
    raw = os.path.join(folder, "tuning_noise.raw")
    vectors = nc.read_raw(raw)
    os.remove(raw)

    # ngspice's .noise leaves out every xhigh_po body: 4kT/R of each at the run's temperature
    kelvin = simulated_kelvin(text)
    if abs(kelvin - 273.15 - temp_c) > 0.01:
        raise RuntimeError(f"tuning path: the deck ran at {kelvin - 273.15:.2f} C, the corner "
                           f"is at {temp_c:.2f} C")
    transfers, conductances = read_bodies(folder, bodies, vectors["frequency"])
    for k in range(len(bodies)):
        os.remove(os.path.join(folder, f"body_{k}.txt"))
    psds = body_noise(transfers, conductances, kelvin)
    f, split, gain2 = tuning_split(vectors, dyn["kv_hz_v"],
                                   [(b.path, psd) for b, psd in zip(bodies, psds)])
    span = (f >= TABLE_SPAN[0]) & (f <= TABLE_SPAN[1])
    out = {"ring_devices_a": a, "ring_devices_b": b, "tuning_f": f, "tuning_split": split,
           "tuning_sv": sum(split[g]["sv"] for g in TUNING_COUNTED),
           "tuning_bodies": [(body.name, nc.group_of(body.path, TUNING_GROUPS),
                              1 / g, psd / gain2) for body, g, psd in
                             zip(bodies, conductances, psds)],
           "kelvin": kelvin,
           "ring_groups": [("ring_devices", a, b)], "ring_sphi_a": a, "ring_sphi_b": b,
           "tuning_f_hz": f[span],
           "tuning_tables": [(g, split[g]["sphi"][span]) for g in TUNING_COUNTED]}

    text = run_deck(includes, folder, "timing_noise", "* Avequad model bench: timing noise sources",
                    timing_noise_deck(netlist, vdd))
    trip = parse_figure(text, "timing_trip_ref")
    ref_t, ref_v = dyn["ref_wave"]
    slews = {"ref": bf.slew(ref_t, ref_v, trip, 10e-9, None, "rise"),
             "div": dyn["div_slew_v_s"]}
    # Refer each source's noise to its input and divide by the input edge's slew: at a static
    # switching point the output carries the stage's whole DC gain, the edge only a fraction.
    for key, name in (("ref_jitter_s2_hz", "ref"), ("div_jitter_s2_hz", "div")):
        n = read_columns(os.path.join(folder, f"{name}_noise.txt"))
        s_t = n["noise1.inoise_spectrum"] ** 2 / slews[name] ** 2
        out[key] = bf.band_average(n["frequency"], s_t, *TIMING_BAND)
    return out


SPOTS = (1e5, 1e6, 1e7)


def split_lines(p, corner):
    """The log's table of the ring's noise by source: the ring's own devices as a and b, the
    tuning path's groups and xhigh_po bodies as densities at vctrl."""
    tag = f"[noise by source, {corner}]"
    f, split = p["tuning_f"], p["tuning_split"]

    def spots(values):
        return " ".join(f"{np.sqrt(max(np.interp(np.log(x), np.log(f), values), 0)) * 1e9:8.2f}"
                        for x in SPOTS)

    rows = [f"{tag} ring devices: S_phi = a/f^2 + b/f^3 of the free-running ring, a "
            f"{p['ring_devices_a']:.4g} rad^2*Hz, b {p['ring_devices_b']:.4g} rad^2*Hz^2",
            f"{tag} tuning path referred to vctrl, nV/rtHz at "
            + ", ".join(f"{x / 1e6:g} MHz" for x in SPOTS) + " (its xhigh_po bodies' part):"]
    for g in TUNING_COUNTED:
        rows.append(f"{tag}   {g:<15} {spots(split[g]['sv'])}  ({spots(split[g]['bodies'])})")
    for name, group, r, sv in p["tuning_bodies"]:
        rows.append(f"{tag}   xhigh_po body {name} in {group}: {r / 1e6:.4g} MOhm, 4kT/R at "
                    f"{p['kelvin'] - 273.15:.1f} C: {spots(sv)}")
    for name, why in (("replica", "the replica sources, ring devices"),
                      ("ring_off", "the ring held at 0 V"),
                      ("loads", "tap loads and bias stand-ins"),
                      ("body_copies", "the bodies' resistance copies")):
        if name in split:
            rows.append(f"{tag}   taken out: {why}, {spots(split[name]['sv'])}")
    return rows


# ---------------------------------------------------------------- the parameter file

NOISE_KEYS = ("ring_sphi_a", "ring_sphi_b", "cp_noise_a2_hz", "cp_flicker_a2", "ref_jitter_s2_hz",
              "div_jitter_s2_hz")
PUMP_TABLE_KEYS = ("cp_noise_f_hz", "cp_noise_table_a2_hz")


def format_params(p, corner, vdd, temp_c, preset_ends_measured):
    """The model's parameter file as text (one entry a line, SI units)."""
    def num(x):
        return f"{float(x):.6g}"

    def row(name, values):
        if np.ndim(values) == 0:
            values = [values]
        return f"{name} " + " ".join(num(x) for x in values)

    lines = [f"# Avequad model parameters: block simulations of the model bench at {corner}"]
    if any(key in p for key in NOISE_KEYS):
        lines.append("# ring_sphi_*, tuning_sphi_*, cp_*, ref_jitter and div_jitter are estimates"
                     " from the impulse sensitivity function and .noise at the cycle's bias"
                     " points; ring_sphi is the ring's own devices, tuning_sphi_* each tuning-path"
                     " group's S_phi (rad^2/Hz at tuning_sphi_f_hz) from its noise referred to"
                     " vctrl through Kv, xhigh_po bodies included")
    lines += [
        f"corner {corner}", row("vdd", vdd), row("temp_c", temp_c),
        row("vctrl_points", p["vctrl_points"])]
    lines += [row(f"f_band_{c}", p["curves"][c]) for c in sorted(p["curves"])]
    for key in ("lag_s", "c_v2i_f"):
        lines.append(row(key, p[key]))
    lines += [row("icp_points", p["icp_points"]), row("icp_up_a", p["icp_up_a"]),
              row("icp_dn_a", p["icp_dn_a"])]
    lines += [row(key, p[key]) for key in SPLIT_KEYS]
    for key in ("leak_a", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "pump_q0_c", "div_delay_s",
                "ring_start_s"):
        lines.append(row(key, p[key]))
    # late and the presets go in all together or not at all (a file for the phase step alone)
    if "late_tau_s" in p or "preset_v" in p:
        if not preset_ends_measured:
            lines.append("# preset_top_v and preset_bottom_v: design values (the lpf has only the"
                         " vmid preset)")
        lines += [row(key, p[key]) for key in ("late_tau_s", "preset_v", "preset_top_v",
                                               "preset_bottom_v", "preset_tau_s")]
    # the noise figures go in all together or not at all
    if any(key in p for key in NOISE_KEYS):
        lines += [row(key, p[key]) for key in NOISE_KEYS]
    # the pump's current noise as a table, added to its white and flicker terms
    if any(key in p for key in PUMP_TABLE_KEYS):
        if "cp_noise_a2_hz" not in p:
            raise KeyError("the pump's noise table without the noise keys")
        lines += [row(key, p[key]) for key in PUMP_TABLE_KEYS]
    # the ring's S_phi by source, which adds up to ring_sphi_a and ring_sphi_b
    if "ring_groups" in p:
        if "ring_sphi_a" not in p:
            raise KeyError("ring_groups without the noise keys")
        for name, a, b in p["ring_groups"]:
            lines += [row(f"ring_sphi_a_{name}", a), row(f"ring_sphi_b_{name}", b)]
    # the tuning path's S_phi tables, which the model adds to a/f^2 + b/f^3
    if "tuning_tables" in p:
        if "ring_sphi_a" not in p:
            raise KeyError("tuning_tables without the noise keys")
        lines.append(row("tuning_sphi_f_hz", p["tuning_f_hz"]))
        for name, sphi in p["tuning_tables"]:
            if len(sphi) != len(p["tuning_f_hz"]) or not np.all(np.asarray(sphi) > 0):
                raise ValueError(f"tuning_sphi_{name}: not a positive value at each frequency")
            lines.append(row(f"tuning_sphi_{name}", sphi))
    return "\n".join(lines) + "\n"


def block_params(folder, vdd, corner, cells, temp_c=None, noise=True, log=print, curve_levels=None,
                 codes=range(16), figures=None, step_only=False, f_run_at=None):
    """Simulate the blocks at the corner and write folder/params.txt; returns its path.

    cells: the include lines (signoff's header and cell netlists). noise=False leaves out the
    noise decks, the ISF kicks and the six noise keys (ring_sphi_*, cp_*, ref/div jitter; the
    model takes them all or none), which the loop bench does not need. curve_levels: the tuning
    curves' control points (default: the five of levels()); codes: the bands swept (a file with
    some bands serves the model's phase step alone). The ring's run at the lock point goes on
    in a thread of its own while the pump, filter, PFD and preset decks run; figures (a dict)
    gets its band, vctrl, frequency (real divider, lock high; over the 8 cycles before f_run_at
    without the kicks) and fast gain. step_only leaves out
    the late threshold and the presets, which the model's phase step does not read."""
    if temp_c is None:
        temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    c_start = cpu_minutes()
    p = {}

    def stage(name, c0, text):
        log(f"[{name}, {corner}] {text}; {cpu_minutes() - c0:.2f} CPU-min", flush=True)

    # Tuning curves of the swept bands
    c0 = cpu_minutes()
    p["vctrl_points"], p["curves"] = tuning_curves(cells, folder, vdd, codes=codes,
                                                   levels_v=curve_levels)
    code, v_lock = lock_point(vdd, p["vctrl_points"], p["curves"])
    first, last = min(p["curves"]), max(p["curves"])
    stage("tuning curves", c0, f"bands {first}..{last} at " + " ".join(f"{v:.3f}" for v in
          p["vctrl_points"]) + f" V: band {first} "
          + " ".join(f"{f/1e6:.0f}" for f in p["curves"][first])
          + f" MHz, band {last} " + " ".join(f"{f/1e6:.0f}" for f in p["curves"][last])
          + f" MHz; 800 MHz in band {code} at {v_lock:.4f} V")

    # Noise copies: found in the netlists before anything long is run
    copies = {}
    if noise:
        c0 = cpu_minutes()
        netlist = netlist_of(cells)
        copy, nets = ring_copy(netlist, vdd)
        div_pair = nc.output_stage(netlist, DIV_CELL, DIV_OUTPUT).pair
        copies = {"netlist": netlist, "ring_copy": copy, "ring_nets": nets}
        stage("noise copies", c0, f"{COPY_TAP} in {RING_CELL}: {describe_copy(copy)}; "
              + "; ".join(f"half {h} replica on {REPLICA_TAPS[h]}: " + ", ".join(
                  f"{f.name} on {f.g}" for side in "pn" for f in c.sources[side])
                  for h, (c, _) in replica_sources(
                      netlist, nc.instance_nets(netlist, ring_instance(vdd))).items())
              + f"; {DIV_CELL}'s output stage driven by {', '.join(div_pair)}")

    # ISF, lag, start and divider delay at the lock point, beside the decks below
    c_ring = cpu_minutes()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    if noise:
        ring_run = pool.submit(ring_dynamics, cells, folder, vdd, code, v_lock,
                               bias_nets=list(nets.values()), div_pair=div_pair)
    else:
        ring_run = pool.submit(ring_dynamics, cells, folder, vdd, code, v_lock, isf=False,
                               f_run_at=f_run_at)
    pool.shutdown(wait=False)
    # Fast and slow tuning paths at the lock point
    c0 = cpu_minutes()
    values, text = split_figures(cells, folder, vdd, code, v_lock)
    p.update(values)
    stage("tuning paths", c0, text)

    # Pump currents, leakage, noise
    c0 = cpu_minutes()
    pump = pump_figures(cells, folder, vdd, v_lock)
    p.update({k: v for k, v in pump.items()
              if noise or k not in NOISE_KEYS + PUMP_TABLE_KEYS})
    stage("pump", c0, "Icp up " + " ".join(f"{i*1e6:.1f}" for i in pump["icp_up_a"]) + ", dn "
          + " ".join(f"{i*1e6:.1f}" for i in pump["icp_dn_a"]) + f" uA over "
          f"{pump['icp_points'][0]:.2f}..{pump['icp_points'][-1]:.2f} V; idle leakage "
          f"{pump['leak_a']*1e12:.1f} pA at {v_lock:.3f} V; noise of Iup - Idn with both on "
          + spot_text(pump["cp_noise_f_hz"], pump["cp_noise_table_a2_hz"], 1e12, "pA/rtHz")
          + " (tabulated)")

    # Pump current while lock is low
    c0 = cpu_minutes()
    values, text = acquisition_figures(cells, folder, vdd, v_lock)
    p.update(values)
    stage("pump by lock state", c0, text)

    # Filter
    c0 = cpu_minutes()
    p.update(lpf_figures(cells, folder, vdd))
    stage("filter", c0, f"R {p['r_ohm']/1e3:.2f} kOhm, C1 {p['c1_f']*1e12:.2f} pF, C2 "
          f"{p['c2_f']*1e12:.3f} pF (the pump's capacitance on vctrl included)")

    # PFD
    c0 = cpu_minutes()
    pfd = pfd_figures(cells, folder, vdd, v_lock, late=not step_only)
    p.update({k: pfd[k] for k in ("pfd_reset_s", "pump_q0_c", "late_tau_s") if k in pfd})
    stage("PFD", c0, f"reset pulse {pfd['pfd_reset_s']*1e12:.0f} ps, pump net charge "
          f"{pfd['pump_q0_c']*1e15:+.2f} fC a cycle at zero error"
          + ("" if step_only else ", late at "
             + " ".join(f"{e*1e12:.0f} ps: {int(f)}" for e, f in pfd["late_flags"])
             + f" -> late_tau {pfd['late_tau_s']*1e12:.0f} ps"))

    # Preset
    measured_ends = False
    if not step_only:
        c0 = cpu_minutes()
        p.update(preset_figures(cells, folder, vdd))
        measured_ends = "preset_top_v" in p and "preset_bottom_v" in p
        if not measured_ends:
            p["preset_top_v"], p["preset_bottom_v"] = vdd - WINDOW_EDGE, WINDOW_EDGE
        stage("preset", c0, f"mid {p['preset_v']:.4f} V, top {p['preset_top_v']:.4f} V, bottom "
              f"{p['preset_bottom_v']:.4f} V" + ("" if measured_ends else " (design values: the "
              "lpf has only the mid preset)") + f", tau {p['preset_tau_s']*1e9:.0f} ns")

    # The ring's run at the lock point, ended
    dyn = ring_run.result()
    dyn.update(copies)
    p.update({k: dyn[k] for k in ("lag_s", "c_v2i_f", "ring_start_s", "div_delay_s")})
    dyn["code"], dyn["vctrl"] = code, v_lock
    dyn["ref_wave"] = (pfd["ref_t"], pfd["ref_v"])
    text = (f"{dyn['f_run_hz']/1e6:.2f} MHz; lag {dyn['lag_s']*1e9:.2f} ns (Kv "
            f"{dyn['kv_hz_v']/1e6:.0f} MHz/V over the step), v2i input "
            f"{dyn['c_v2i_f']*1e15:.0f} fF, start {dyn['ring_start_s']*1e9:.2f} ns, divider "
            f"delay {dyn['div_delay_s']*1e12:.0f} ps")
    if "gamma_rms" in dyn:
        text += (f"; ISF from {ISF_KICKS} kicks of {KICK_Q*1e15:.0f} fC: Gamma_rms "
                 f"{dyn['gamma_rms']:.3f}, Gamma_dc {dyn['gamma_dc']:.3f} (q_max "
                 f"{dyn['q_max_c']*1e15:.0f} fC, largest shift {dyn['shift_max_s']*1e12:.2f} ps)")
    stage("ring at the lock point", c_ring, text + " (its CPU time counts the decks beside it)")
    if figures is not None:
        figures.update(code=code, v_lock=v_lock, f_run_hz=dyn["f_run_hz"], kv_hz_v=dyn["kv_hz_v"])

    # Noise: an estimate from the ISF and .noise
    if noise:
        c0 = cpu_minutes()
        p.update(noise_figures(cells, folder, vdd, dyn, temp_c))
        stage("noise (estimate from the ISF and .noise)", c0,
              f"ring devices S_phi = {p['ring_devices_a']:.3g}/f^2 + "
              f"{p['ring_devices_b']:.3g}/f^3 rad^2/Hz (8 nodes like o0p, o0p's devices at "
              f"{BIAS_PHASES} bias points); the tuning path "
              + spot_text(p["tuning_f"], p["tuning_sv"], 1e9, "nV/rtHz")
              + f" at vctrl through Kv {dyn['kv_hz_v']/1e6:.0f} MHz/V, tabulated, with "
              f"{len(p['tuning_bodies'])} xhigh_po bodies; reference "
              f"{p['ref_jitter_s2_hz']:.3g} s^2/Hz, divider {p['div_jitter_s2_hz']:.3g} s^2/Hz")
        for row in split_lines(p, corner):
            log(row, flush=True)

    path = os.path.join(folder, "params.txt")
    with open(path, "w") as f:
        f.write(format_params(p, corner, vdd, temp_c, measured_ends))
    log(f"kv_fast_ratio = {p['kv_fast_ratio']:.5g}\nslow_tau_us = {p['slow_tau_s'] * 1e6:.5g}\n"
        f"icp_acq_ratio = {p['icp_acq_ratio']:.5g}\n"
        f"kv_fast_800_mhz_per_v = {dyn['kv_hz_v'] / 1e6:.5g}", flush=True)
    log(f"[block simulations, {corner}] {cpu_minutes() - c_start:.2f} CPU-min in all; "
        f"{path}", flush=True)
    return path


def run_model(path):
    """Run the loop model on the parameter file; its output passes through. Returns its exit
    code (non-zero also when it is missing)."""
    if not os.access(MODEL, os.X_OK):
        print(f"model bench: {MODEL} is missing (make model)", file=sys.stderr)
        return 1
    proc = subprocess.run([MODEL, path], capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    if proc.returncode != 0:
        print(f"model bench: the model failed (exit {proc.returncode})", file=sys.stderr)
    return proc.returncode


def cases(target):
    """Run the model bench at tt, ss and ff through signoff and copy each params.txt."""
    os.makedirs(target, exist_ok=True)
    for corner in ("tt", "ss", "ff"):
        out = os.path.join("build", "cases", corner)
        cmd = ["signoff", "sim", "signoff/avequad.toml", "model", "--corner", corner,
               "--samples", "0", "--out", out]
        print(f"[cases] {' '.join(cmd)}", flush=True)
        subprocess.run(cmd, cwd=ROOT)
        found = [os.path.join(dp, "params.txt") for dp, _, files in os.walk(os.path.join(ROOT, out))
                 if "params.txt" in files]
        if len(found) != 1:
            raise RuntimeError(f"{corner}: {len(found)} params.txt files under {out}")
        with open(found[0]) as f:
            text = f.read()
        dest = os.path.join(target, f"params_{corner}.txt")
        with open(dest, "w") as f:
            f.write(f"# Generated by make cases (benches/model.py cases) from "
                    f"{os.path.relpath(found[0], ROOT)}\n" + text)
        print(f"[cases] {dest}", flush=True)


def main():
    if len(sys.argv) >= 2 and sys.argv[1] == "cases":
        if len(sys.argv) != 3:
            raise RuntimeError("usage: model.py cases FOLDER")
        cases(sys.argv[2])
        return 0
    if len(sys.argv) != 2 or sys.argv[1] != "model":
        raise RuntimeError("usage: model.py model | model.py cases FOLDER")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    figures = {}
    path = block_params(folder, vdd, corner, cells, figures=figures)
    code = run_model(path)

    # Pump charge table at the lock point
    c0 = cpu_minutes()
    pct, text = linearity_figures(cells, folder, vdd, figures["v_lock"])
    print(f"[pump linearity, {corner}] {text}; {cpu_minutes() - c0:.2f} CPU-min", flush=True)
    print(f"pump_linearity_pct = {pct:.4g}", flush=True)
    return code


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a check that can't run fails
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
