"""Decks and ngspice runs of the loop bench (benches/loop.py) and the bring-up.

The specification's two-run form stands in for a whole transistor loop of 1.0 us, each figure
naming its run:

  prerun   - the top from the preset band and vctrl, the pump on through the operating point and
             the reference following fb (no phase error), the quadrature integrator held with
             its trim centred, lock low so the slow lines' bypass stays closed: I's frequency
             before the placement (the bench corrects the preset until it is on target), the
             feedback edges the reference is placed on, and the divider's delay.
  tr       - transistors alone (spice/avequad.sp, every block), the pre-run's deck until the
             reference turns periodic on a feedback edge at the loop's static offset, run twice
             side by side from that same state: once with a phase step of the reference after
             the locked reference cycles, once without it. Lock is low from the operating point
             and raised by a flop of kit gates clocked by the reference, as the logic raises it.
             The run without the step gives the locked stretch (its edge error's drift and
             largest value over the whole record, I's spur and deterministic jitter, supply
             power); the difference of the two runs' edge errors is the step response, recorded
             to the model's peak cycle plus five. The count (ring cycles per fb cycle) over both
             runs and the pump charge's sign over the stepped one.
  settle   - the settling run: the PFD, pump, filter and bias on transistors, the oscillator and
             divider behavioural (a phase-domain oscillator at f/N on the band's tuning curve,
             behind the tuning path's first-order lag, the v2i's capacitance on vctrl, the
             divider delay of the pre-run), from the preset vctrl with the reference on the
             computed fb edge, 1.2 us. It gives the drift of its last 20 reference cycles, and the lock error and
             static offset over them once that drift is within 2 ps.

Every run that reads the pump's charge takes TRAN_OPTIONS.
The sweep below (the ring with its real tap loads) serves the bring-up. Benches drive the
reference through 100 ohm with 100 ps edges and load clk_i and clk_q with 50 fF; the supply comes
from {vdd}. The caller gives the include lines (signoff's header and cells, or the bring-up's).
"""
import math
import os
import re
import subprocess
import threading

import numpy as np

F_REF = 100e6
T_REF = 1.0 / F_REF
N_DIV = 8
# a pre-run's reference and pump enable: idle beyond any run's end
T_IDLE = 1e-3
REF_EDGE = 100e-12
REF_HIGH = 4.9e-9
T_SWITCH = 3e-9        # a tracking reference turns periodic this long before its first edge
PSEUDO_TRANSIENT = "Transient op started"
# transient options of the transistor runs, their pre-runs and the settling run. The charge
# tolerance is far below ngspice's 1e-14 C: at the default the pump's charge a cycle is off by up
# to 1.5 fC (6 ps of edge error), and at 3e-17 its table against edge error is straight.
TRAN_OPTIONS = "method=trap klu chgtol=3e-17"


def _bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def run_ngspice(deck_text, folder, name):
    """Write the deck, run ngspice in batch in folder, return its output; raise on failure.

    A run whose operating point falls into ngspice's pseudo-transient start is stopped at once
    and fails: that start can outlast the bench's time limit."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    log = os.path.join(folder, name + ".log")
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", path], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as p:
        for line in p.stdout:
            lines.append(line)
            if PSEUDO_TRANSIENT in line:
                p.kill()
                break
        p.wait()
    out = "".join(lines)
    with open(log, "w") as f:
        f.write(out)
    if PSEUDO_TRANSIENT in out:
        raise RuntimeError(f"{name}: the operating point fell into the pseudo-transient start; "
                           f"see {log}")
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {p.returncode}); see {log}")
    # a warning met on the way to the operating point (gmin or source stepping) is no failure:
    # a run that fails leaves an error here or no waveform, and reading the waveform then fails
    for bad in ("Error:", "error:", "Timestep too small", "aborted"):
        if bad in out:
            raise RuntimeError(f"ngspice reported '{bad}' on {name}; see {log}")
    return out


class NgspiceJob:
    """One run_ngspice in a thread of its own; wait() returns its output or raises its failure."""

    def __init__(self, deck_text, folder, name):
        self._out, self._exc = None, None
        self._thread = threading.Thread(target=self._work, args=(deck_text, folder, name))
        self._thread.start()

    def _work(self, deck_text, folder, name):
        try:
            self._out = run_ngspice(deck_text, folder, name)
        except Exception as exc:  # raised again by wait()
            self._exc = exc

    def join(self):
        """Wait for the run's end without raising its failure."""
        self._thread.join()

    def wait(self):
        self.join()
        if self._exc is not None:
            raise self._exc
        return self._out


def run_ngspice_together(jobs):
    """Run every (deck_text, folder, name) of jobs at once, one ngspice process each, and return
    their outputs in order; after all have ended, raise the first failure."""
    started = [NgspiceJob(*job) for job in jobs]
    for job in started:
        job.join()
    return [job.wait() for job in started]


# ---------------------------------------------------------------- sweep of the loaded ring

def _steps(values, t_win, edge=50e-12, t_start=0.0):
    """PWL points holding values[k] over window k (length t_win, the first from 0 to t_start +
    t_win), switching at each window start."""
    pts = [f"0 {values[0]}"]
    for k in range(1, len(values)):
        t = t_start + k * t_win
        pts.append(f"{t:.6g} {values[k - 1]}")
        pts.append(f"{t + edge:.6g} {values[k]}")
    return "pwl(" + " ".join(pts) + ")"


# The ring's own supply is held at 0 V through the operating point and ramped after it: with the
# ring running at its supply, the DC solution of bias, v2i and ring fails gmin and source stepping
# at ss and ngspice falls into its pseudo-transient start (doc/notes/ring-bench-operating-point.md).
RING_UP = (1e-9, 3e-9)      # ramp of the ring's bench supply
RING_EN = 3.5e-9            # the kick released once the ring is powered
SWEEP_START = 20e-9         # the tuning path settles for about 25 ns after the ring starts


def sweep_deck(includes, vdd, points, t_win=12e-9, step=1.0 / 1.2e9 / 50):
    """One transient through all (code, vctrl) points, each held for t_win after SWEEP_START, so
    that there is a single operating point (an operating point found again after an `alter`
    failed to converge at some corners and fell back to a slow pseudo-transient start)."""
    codes = [c for c, _ in points]
    up0, up1 = RING_UP
    lines = ["* Avequad ring sweep: bias, v2i and ring with their tap loads, vctrl stepped"]
    lines += includes
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
              f"vddr vddr 0 pwl(0 0 {up0:.4g} 0 {up1:.4g} {vdd})",
              f"vring_en ring_en 0 pwl(0 0 {RING_EN:.4g} 0 {RING_EN + 50e-12:.4g} {vdd})",
              "vqoff quad_off 0 0",
              f"vctl vctrl 0 {_steps([v for _, v in points], t_win, t_start=SWEEP_START)}"]
    for k in range(4):
        bits = [vdd * _bits(c, 4)[k] for c in codes]
        lines.append(f"vb{k} b{k} 0 {_steps(bits, t_win, t_start=SWEEP_START)}")
    lines += [
        "xbias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int bias",
        # v2i's slow filter bypassed (lock low), as in the band search
        "xv2i vdd vss en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns vss v2i",
        "xring vddr vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3"
        " o0p o0n o45p o45n o90p o90n o135p o135n ring",
        # tap loads as in the top: outbuf and gilbert on o0/o90, div on o45, div_dummy on
        # o135; the integrator held centred (quad_en low)
        "xdiv vdd vss en ib_div o45p o45n en en en fb div",
        "xd135 vdd vss en ib_div o135p o135n div_dummy",
        "cw_fb fb vss 5f",
        "xgil vdd vss en ib_gil o0p o0n o90p o90n gp gn gilbert",
        "xint vdd vss quad_off ib_int gp gn itr12 itr34 integ",
        "xobi vdd vss o0p o0n clk_i outbuf",
        "xobq vdd vss o90p o90n clk_q outbuf",
        "cli clk_i 0 50f", "clq clk_q 0 50f",
    ]
    lines += [f"cw_{n} {n} vss 5f" for n in (
        "o0p", "o0n", "o45p", "o45n", "o90p", "o90n", "o135p", "o135n",
        "vbp12", "vbn12", "vbp34", "vbn34", "vbps", "vbns", "itr12", "itr34", "gp", "gn")]
    t_stop = SWEEP_START + len(points) * t_win
    lines += [".options method=trap", ".save v(o0p) v(o0n)",
              f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata sweep.txt v(o0p) v(o0n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(includes, folder, vdd, meas, points, name, step=1.0 / 1.2e9 / 50, t_win=12e-9,
          settle=4e-9):
    """o0's frequency at each point: rising differential crossings in the window's last part."""
    run_ngspice(sweep_deck(includes, vdd, points, t_win=t_win, step=step), folder, name)
    w = meas.read_wrdata(os.path.join(folder, "sweep.txt"))
    d = meas.differential(w, "v(o0p)", "v(o0n)")
    t0 = SWEEP_START
    freqs = [meas.frequency(w["time"], d, 0.0, t0=t0 + k * t_win + settle,
                            t1=t0 + (k + 1) * t_win)
             for k in range(len(points))]
    os.remove(os.path.join(folder, "sweep.txt"))
    return freqs


def pick_band(includes, folder, vdd, meas, f_target):
    """The band for f_target, and its tuning curve over the control window.

    The band is the slowest one that reaches f_target at vmid (choose_band), so that the lock
    point lies in the lower, steeper half of the concave tuning curve.

    Codes 0, 5, 10, 15 at vmid, then the three codes around the log-interpolated estimate, then
    five control points in the chosen band. Returns (code, vs, fs): fs at vs (0.4 .. vdd - 0.4).
    Raises when the target is outside the chosen band's window. Trap integration reads an
    oscillator slow by about (2 pi / steps)^2 / 12 of its frequency (0.13 % at 50 steps a cycle,
    0.03 % at 100): the band's tuning curve, which sets the preset vctrl, is taken at 100 steps
    a cycle of the target.
    """
    vmid = vdd / 2
    coarse = [0, 5, 10, 15]
    fc = sweep(includes, folder, vdd, meas, [(c, vmid) for c in coarse], "sweep_coarse")
    lf = [math.log(f) for f in fc]
    lt = math.log(f_target)
    est = 15
    for k in range(3):
        if (lf[k] - lt) * (lf[k + 1] - lt) <= 0:
            est = coarse[k] + 5 * (lf[k] - lt) / (lf[k] - lf[k + 1])
            break
    else:
        est = 0 if lt > lf[0] else 15
    near = sorted({min(15, max(0, round(est) + d)) for d in (-1, 0, 1)})
    fn = sweep(includes, folder, vdd, meas, [(c, vmid) for c in near], "sweep_near")
    table = dict(zip(coarse, fc))
    table.update(zip(near, fn))
    # time the next slower code too where the rule needs it
    while True:
        code = choose_band(table, f_target)
        if code == 15 or code + 1 in table:
            break
        table[code + 1] = sweep(includes, folder, vdd, meas, [(code + 1, vmid)], "sweep_next")[0]
    lo, hi = 0.4, vdd - 0.4
    vs = [lo, (lo + vmid) / 2, vmid, (vmid + hi) / 2, hi]
    # each control step settles for 24 ns before its 8 ns measurement: the tuning path's bias
    # creeps for over 20 ns after a step (doc/notes/loop-sweep-settling.md)
    fs = sweep(includes, folder, vdd, meas, [(code, v) for v in vs], "sweep_band",
               step=1.0 / f_target / 100, t_win=32e-9, settle=24e-9)
    if not (min(fs) <= f_target <= max(fs)):
        raise RuntimeError(f"{f_target/1e6:.0f} MHz is outside band {code}: "
                           f"{min(fs)/1e6:.1f}..{max(fs)/1e6:.1f} MHz")
    return code, vs, fs


def choose_band(table, f_target):
    """Slowest code whose frequency at vmid is at or above f_target (code 0 if none is).

    table maps codes to their frequency at vmid; a higher code is a slower band."""
    if not table:
        raise ValueError("no band timed")
    above = [c for c, f in table.items() if f >= f_target]
    return max(above) if above else 0


def invert_curve(vs, fs, f):
    """vctrl giving frequency f on the piecewise-linear curve (vs, fs), monotonic segment."""
    for k in range(len(vs) - 1):
        fa, fb = fs[k], fs[k + 1]
        if (fa - f) * (fb - f) <= 0 and fa != fb:
            return vs[k] + (f - fa) * (vs[k + 1] - vs[k]) / (fb - fa)
    raise RuntimeError("no control voltage for the target on the tuning curve")


# ---------------------------------------------------------------- transistors alone, in lock

def reference(vdd, t_ref, t_stop=None, step=None, track=False, t0=0.0):
    """The 100 MHz reference (100 ps edges, through 100 ohm): idle, then one clearing pulse 5 ns
    before t_ref, then periodic from t_ref until t_stop. step = (k, lead) moves every rising edge
    from the k-th on (k = 0 at t_ref) `lead` earlier: a phase step with the reference ahead.

    With track, the reference follows fb itself (a bench source copying fb) until T_SWITCH
    before t_ref, where fb is low, and is periodic from t_ref: the PFD sees no error while the
    pump's enable transient settles, so the run starts in lock
    (doc/notes/loop-pump-enable-transient.md).

    The PFD's flip-flops start in whatever state the operating point gives. With the reference
    idle, each fb edge leaves dn set; the clearing pulse sets up, which resets both; so the edge
    at t_ref meets a PFD at rest and is paired with the next fb edge (no false cycle slip).
    Needs two fb edges before t_ref - 5 ns. Without t_ref (a pre-run) the same sources stay idle
    past the run's end: the deck then differs from the transistor run in no element, so both
    reach the same operating point, the divider's count state included.

    t0: the deck's time 0 stands for t0 of the run it continues (a restart from a snapshot);
    every edge moves t0 earlier, and the reference must be low at t0."""
    if t_ref is None:
        t_ref, t_stop = T_IDLE, T_IDLE
    if t_stop is None:
        raise ValueError("reference: t_stop is needed with t_ref")
    k_step, lead = step if step is not None else (None, 0.0)
    edge = f"{REF_EDGE * 1e12:.0f}p"
    points = ["0 0"]
    k = 0
    while True:
        rise = t_ref + k * T_REF - (lead if k_step is not None and k >= k_step else 0.0)
        if k > 0 and rise > t_stop + 1e-12:
            break
        fall = rise + REF_EDGE + REF_HIGH
        if fall + REF_EDGE > t0:
            if rise < t0:
                raise ValueError(f"reference: high at the restart {t0 * 1e9:.3f} ns")
            points += [f"{rise - t0:.7g} 0", f"{rise + REF_EDGE - t0:.7g} {vdd}",
                       f"{fall - t0:.7g} {vdd}", f"{fall + REF_EDGE - t0:.7g} 0"]
        k += 1
    if track:
        return [f"vrefs refp 0 pwl({' '.join(points)})",
                f"bref refs 0 v = 'time < {t_ref - T_SWITCH - t0:.7g} ? v(fb) : v(refp)'",
                "rref refs ref 100"]
    if t0:
        raise ValueError("reference: a restart needs the tracking reference")
    return [f"vrefc refs refp pulse(0 {vdd} {t_ref - 5e-9:.7g} {edge} {edge} 2n 1)",
            f"vrefs refp 0 pwl({' '.join(points)})",
            "rref refs ref 100"]


def _switch_on(vdd, t_on, t0=0.0):
    """A control source's value: low, then high from t_on (high through the operating point
    when t_on is 0, or already high at a restart from t0)."""
    if t_on == 0 or t_on + 50e-12 <= t0:
        return f"{vdd}"
    if t_on < t0:
        raise ValueError(f"a control source switches across the restart at {t0 * 1e9:.3f} ns")
    return f"pwl(0 0 {t_on - t0:.5g} 0 {t_on - t0 + 50e-12:.5g} {vdd})"


def top_bench(vdd, code, t_ref=None, cp_en_at=None, top="avequad", t_stop=None, step=None,
              track=False, quad_en_at=None, t0=0.0, lock_at=None):
    """Bench lines around the top netlist: supplies, control bits, reference, loads; t0 as in
    `reference`. lock_at None ties lock high from the operating point; otherwise lock is low
    there (the slow line bypassed, the pump on its acquisition fingers) and rises as the
    logic raises it: a flop clocked by the reference, out of clear from lock_at, through two
    kit inverters, so it rises inside the PFD's reset pulse after the first reference edge past
    lock_at."""
    b = _bits(code, 4)
    ld = _bits(N_DIV - 1, 3)
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"vb{k} b{k} 0 {vdd * b[k]}" for k in range(4)]
    lines += [f"vld{k} ld{k} 0 {vdd * ld[k]}" for k in range(3)]
    lines += [
        f"vbias_en bias_en 0 {vdd}",
        # the ring's start kick: en low holds o0p low and o0n high until released
        f"vring_en ring_en 0 {_switch_on(vdd, 0.5e-9, t0)}",
        "vpreset preset 0 0",
    ]
    if lock_at is None:
        # locked: the slow line filtered, at its operating point for the preset vctrl
        lines.append(f"vlock lock 0 {vdd}")
    else:
        # The flop is the edge-triggered NAND flop (D high, clear from lock_rb) of kit gates:
        # its state sits on bench nets, which a snapshot keeps. A kit dfrtp keeps it on the
        # cell's inner nets, which wrnodev leaves out, so lock fell for a cycle at a restart.
        nand3 = "sky130_fd_sc_hd__nand3_1"
        lines += [
            f"vlock_rb lock_rb 0 {_switch_on(vdd, lock_at, t0)}",
            f"xlock_g1 vdd lock_y4 lock_y2 vss vss vdd vdd lock_y1 {nand3}",
            f"xlock_g2 lock_y1 lock_rb ref vss vss vdd vdd lock_y2 {nand3}",
            f"xlock_g3 lock_y2 ref lock_y4 vss vss vdd vdd lock_y3 {nand3}",
            f"xlock_g4 lock_y3 lock_rb vdd vss vss vdd vdd lock_y4 {nand3}",
            f"xlock_g5 vdd lock_y2 lock_qb vss vss vdd vdd lock_q {nand3}",
            f"xlock_g6 lock_q lock_y3 lock_rb vss vss vdd vdd lock_qb {nand3}",
            "xlock_i1 lock_q vss vss vdd vdd lock_n sky130_fd_sc_hd__inv_1",
            "xlock_i2 lock_n vss vss vdd vdd lock sky130_fd_sc_hd__inv_2",
            "cw_lock lock vss 5f",
        ]
    # acquisition (the logic's step 4): pump on and quadrature integrator released together
    # unless quad_en_at says otherwise; until then the integrator is shorted, its trim centred
    # as in the sweep. cp_en_at 0 has the pump on through the operating point.
    if cp_en_at is None:
        cp_en_at = T_IDLE
    if quad_en_at is None:
        quad_en_at = cp_en_at
    lines += [f"vcp_en cp_en 0 {_switch_on(vdd, cp_en_at, t0)}",
              f"vquad_en quad_en 0 {_switch_on(vdd, quad_en_at, t0)}"]
    lines += reference(vdd, t_ref, t_stop, step, track, t0)
    lines += [
        "cli clk_i 0 50f",
        "clq clk_q 0 50f",
        f"xt vdd vss ref b0 b1 b2 b3 ld0 ld1 ld2 bias_en ring_en preset vss vss cp_en quad_en lock"
        f" clk_i clk_q fb late vctrl {top}",
    ]
    return lines


BIAS_GATE = "v(xt.xbias.n1)"
TR_PROBES = ("v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(xt.xlpf.vc1) v(xt.o45p) v(xt.o45n)"
             f" v(late) v(xt.up) v(xt.dn) v(lock) i(vdd) {BIAS_GATE}")


# Hold the taps at the kicked state (every p low, every n high) through the operating point: the
# DC solution of the running ring fails gmin and source stepping at ss and ngspice then falls into
# its pseudo-transient start. Released, the ring starts from the kick at once.
KICK_STATE = tuple((f"o{tap}{side}", side == "n") for tap in (0, 45, 90, 135) for side in "pn")


def tr_deck(includes, vdd, code, vctrl0, t_stop, t_ref=None, cp_en_at=None,
            top="avequad", name="tr", steps_per_cycle=200, probes=TR_PROBES,
            ic_nodes=("vctrl", "xt.xlpf.vc1"), hold_taps=None, step=None, track=False,
            quad_en_at=None, snapshot_at=None, restart=None, lock_at=None):
    """The whole top on transistors from the preset band and vctrl (pre-run: t_ref None, no
    reference, pump off and integrator shorted throughout). The taps are held kicked through the
    operating point on the real top (hold_taps None) and where hold_taps says so. step as in
    `reference`.

    snapshot_at: write every node's voltage at the first time step past it into {name}.ic
    (ngspice's wrnodev) and go on. restart: (path, t0) of such a file; the run then starts from
    those voltages, its time 0 standing for t0 and every source moved t0 earlier (vctrl0 and
    the kicked taps are not used). Its waveform's time is the deck's own."""
    if hold_taps is None:
        hold_taps = top == "avequad"
    t0 = restart[1] if restart else 0.0
    lines = ["* Avequad on transistors, from a preset band and vctrl"
             + (f", continued from {t0 * 1e9:.4f} ns" if restart else "")]
    lines += includes
    bench = top_bench(vdd, code, t_ref, cp_en_at, top, t_stop=t_stop, step=step,
                      track=track, quad_en_at=quad_en_at, t0=t0, lock_at=lock_at)
    lines += bench
    step = 1.0 / 800e6 / steps_per_cycle
    vecs = probes
    if restart:
        lines += snapshot_lines(restart[0], bench)
    else:
        lines.append(".ic " + " ".join(f"v({n})={vctrl0:.5f}" for n in ic_nodes))
        if hold_taps:
            lines.append(".ic " + " ".join(f"v(xt.{n})={vdd * high}" for n, high in KICK_STATE))
        if track:
            # hold the PFD's flip-flops reset through the operating point: with the pump on
            # there, an up or dn left set would drive vctrl until the first fb edge (ff: 1.47 V
            # at 10 ns)
            lines.append(".ic v(xt.xpfd.rstb)=0")
    run = ["run"]
    if snapshot_at is not None:
        # a stop condition stays armed after it fires: delete it before going on
        run = [f"stop when time > {snapshot_at - t0:.7g}", "run", f"wrnodev {name}.ic",
               "delete all", "resume"]
    lines += [
        ".options " + TRAN_OPTIONS,
        ".save " + vecs,
        f".tran {step:.4g} {t_stop - t0:.4g} 0 {step:.4g}",
        ".control", "set wr_singlescale", "set wr_vecnames", *run,
        f"wrdata {name}.txt {vecs}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_snapshot(path):
    """Node voltages of a wrnodev file and the time they were recorded at: ({node: V}, t)."""
    nodes, t = {}, None
    with open(path) as f:
        for line in f:
            m = re.match(r"\*\s*Recorded at simulation time:\s*(\S+)", line)
            if m:
                t = float(m.group(1))
                continue
            m = re.match(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", line)
            if m:
                nodes[m.group(1)] = float(m.group(2))
            elif line.strip() and not line.startswith("*"):
                raise ValueError(f"{path}: unread line {line.strip()!r}")
    if t is None or not nodes:
        raise ValueError(f"{path}: no recorded time or no node")
    return nodes, t


def snapshot_lines(path, bench):
    """.ic lines for every snapshot node that no source of the bench lines drives (KLU takes no
    .ic on such a node)."""
    nodes, _ = read_snapshot(path)
    driven = {"0", "gnd"} | {ln.split()[1].lower() for ln in bench
                             if ln[:1].lower() in "vb" and len(ln.split()) > 2}
    return [f".ic v({n})={v:.9g}" for n, v in nodes.items() if n.lower() not in driven]


def join_runs(meas, pieces, out):
    """One wrdata file from a run and the runs continued from its snapshots: pieces is a list of
    (path, t0), each run's time 0 standing for t0; each piece's rows are kept up to the next
    piece's t0, with t0 added to their time."""
    waves = [(meas.read_wrdata(path), t0, path) for path, t0 in pieces]
    names = list(waves[0][0])
    cols = [[] for _ in names]
    for k, (w, t0, path) in enumerate(waves):
        if list(w) != names:
            raise ValueError(f"{path} holds other vectors than {pieces[0][0]}")
        t = w["time"] + t0
        if k + 1 < len(waves):
            t_next = waves[k + 1][1]
            if t[-1] < t_next - 1e-12:
                raise ValueError(f"{path} ends at {t[-1] * 1e9:.4f} ns, before the restart at "
                                 f"{t_next * 1e9:.4f} ns")
            keep = t < t_next
        else:
            keep = np.ones_like(t, dtype=bool)
        for c, n in zip(cols, names):
            c.append((t if n == "time" else w[n])[keep])
    with open(out, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([np.concatenate(c) for c in cols]), fmt="%.12e")


def place_reference(folder, meas, vdd, lead, t_after, name="prerun"):
    """From the pre-run's fb edges: the start of the first reference edge, whose mid-point comes
    `lead` ahead of the first fb edge after t_after (with two fb edges before its clearing
    pulse), and the pump's enable (2 ns before it)."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    e = meas.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    e = e[e > t_after]
    if len(e) == 0:
        raise RuntimeError(f"pre-run: no fb edge after {t_after*1e9:.1f} ns")
    t_ref = e[0] - lead - REF_EDGE / 2
    before = meas.crossings(w["time"], w["v(fb)"], vdd / 2, "rise", t1=t_ref - 5e-9)
    if len(before) < 2:
        raise RuntimeError("pre-run: fewer than two fb edges before the clearing pulse")
    return t_ref, t_ref - 2e-9


def start_state(folder, meas, vdd, t_ref, gate_min, name="prerun"):
    """I's frequency over the reference period before t_ref, and the bias core's gate voltage
    (its lowest there; near 0 V while the bias has not started). Raises below gate_min."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    f_i = meas.frequency(t, w["v(clk_i)"], vdd / 2, t0=t_ref - T_REF, t1=t_ref)
    inside = (t >= t_ref - T_REF) & (t <= t_ref)
    if not inside.any():
        raise RuntimeError(f"{name}: no samples in the period before {t_ref*1e9:.2f} ns")
    gate = float(w[BIAS_GATE][inside].min())
    if gate < gate_min:
        raise RuntimeError(f"{name}: the bias has not started ({gate:.3f} V on its core gate)")
    return f_i, gate


def check_tracking(folder, meas, vdd, t_ref, name="prerun"):
    """Check a pre-run for the tracking reference: the PFD at rest through the operating point
    (the pump is on from there) and fb low where the reference turns periodic."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    for node in ("v(xt.up)", "v(xt.dn)"):
        if w[node][0] > vdd / 2:
            raise RuntimeError(f"{name}: {node} high at the operating point, so the pump drives "
                               "vctrl until the first fb edge")
    t_sw = t_ref - T_SWITCH
    near = (t > t_sw - 0.2e-9) & (t < t_sw + 0.2e-9)
    if not near.any() or w["v(fb)"][near].max() > vdd / 2:
        raise RuntimeError(f"{name}: fb not low where the reference turns periodic "
                           f"({t_sw*1e9:.2f} ns)")


def lock_edge(folder, meas, vdd, t_after, t_before, name="prerun"):
    """The pre-run's lock edge: its rising mid-crossing, which must be the only one and lie
    between t_after and t_before with lock low at the operating point, and its delay after the
    last fb edge (the edge the reference follows)."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    if w["v(lock)"][0] > vdd / 2:
        raise RuntimeError(f"{name}: lock high at the operating point")
    def edges(kind):
        try:
            return list(meas.crossings(t, w["v(lock)"], vdd / 2, kind))
        except ValueError:  # none
            return []

    rises, falls = edges("rise"), edges("fall")
    if len(rises) != 1 or len(falls) or not t_after < rises[0] < t_before:
        raise RuntimeError(f"{name}: lock should rise once between {t_after*1e9:.1f} and "
                           f"{t_before*1e9:.1f} ns; rises at {[round(x*1e9, 3) for x in rises]} "
                           f"ns, falls at {[round(x*1e9, 3) for x in falls]} ns")
    fb_e = meas.crossings(t, w["v(fb)"], vdd / 2, "rise", t1=rises[0])
    if len(fb_e) == 0:
        raise RuntimeError(f"{name}: no fb edge before lock rises")
    return float(rises[0]), float(rises[0] - fb_e[-1])


def tail_cycles(step):
    """The step response's tail: from its first sign change to the record's end, as a slice."""
    e = np.asarray(step, dtype=float)
    if e.size < 2 or not np.all(np.isfinite(e)) or e[0] == 0:
        raise ValueError(f"tail_cycles: {e.size} errors, need 2 finite with a non-zero first")
    flipped = np.nonzero(np.sign(e) == -np.sign(e[0]))[0]
    if flipped.size == 0:
        raise ValueError("tail_cycles: the response never changes sign")
    return slice(int(flipped[0]), int(e.size))


def check_frequency(f, f_target, tol, what):
    """Raise unless f is within tol (a fraction) of f_target; return the offset in %."""
    off = f / f_target - 1
    if not abs(off) <= tol:
        raise RuntimeError(f"{what}: I at {f/1e6:.3f} MHz, {off*100:+.3f} % off "
                           f"{f_target/1e6:.0f} MHz (at most {tol*100:.2f} %)")
    return off * 100


def correct_preset(tried, vs, fs, f_target):
    """The next preset vctrl from the pre-runs so far, tried = [(vctrl, I's frequency), ...].

    Three pre-runs give vctrl as a quadratic in frequency, two a secant; after the first, or
    when the others fall outside the sweep's window, do not rise or rise at a slope more than
    twice off the sweep's curve there, the slope of the sweep's curve at the last preset does.
    The tuning curve is concave, so a secant alone overshoots; and two presets less than a
    millivolt apart give a secant that I's frequency, read over one reference period, can
    put at a quarter of the curve's slope (ff, run of the loop bench on d586a5a)."""
    v1, f1 = tried[-1]
    lo, hi = min(vs), max(vs)
    k = max(0, min(len(vs) - 2, int(np.searchsorted(vs, v1)) - 1))
    slope = (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])
    if slope <= 0:
        raise RuntimeError(f"the tuning curve does not rise at {v1:.4f} V")

    def plausible(va, fa, vb, fb):
        return vb != va and 0.5 * slope <= (fb - fa) / (vb - va) <= 2 * slope

    if len(tried) >= 3:
        pts = tried[-3:]
        if len({f for _, f in pts}) == 3 and all(
                plausible(va, fa, vb, fb) for (va, fa), (vb, fb) in zip(pts, pts[1:])):
            v = 0.0
            for i, (vi, fi) in enumerate(pts):
                w = 1.0
                for j, (_, fj) in enumerate(pts):
                    if j != i:
                        w *= (f_target - fj) / (fi - fj)
                v += w * vi
            if lo <= v <= hi:
                return v
    if len(tried) >= 2:
        v0, f0 = tried[-2]
        if plausible(v0, f0, v1, f1):
            v = v1 + (f_target - f1) * (v1 - v0) / (f1 - f0)
            if lo <= v <= hi:
                return v
    v = v1 + (f_target - f1) / slope
    if not lo <= v <= hi:
        raise RuntimeError(f"corrected preset {v:.4f} V outside the window {lo:.3f}..{hi:.3f} V")
    return v


def divider_delay(folder, meas, vdd, t_after, name="prerun"):
    """Mean delay from the last rising o45 crossing (the divider's clock) to each fb edge after
    t_after."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    fb_e = meas.crossings(t, w["v(fb)"], vdd / 2, "rise", t0=t_after)
    ck = meas.crossings(t, meas.differential(w, "v(xt.o45p)", "v(xt.o45n)"), 0.0, "rise",
                        t0=t_after - 2e-9)
    delays = [b - ck[ck < b][-1] for b in fb_e if (ck < b).any()]
    if not delays:
        raise RuntimeError(f"{name}: no fb edge with an o45 edge before it")
    return float(np.mean(delays))


def pump_charge(t, vctrl, vc1, ref_edge, err, c1, c2_total, before=0.3e-9, after=1.5e-9):
    """Charge the pump delivers over one comparison: C1 dv(vc1) + (C2 + the v2i's capacitance)
    dv(vctrl), from `before` ahead of the earlier of the reference and fb edges to `after`
    past the later (the PFD's reset pulse and the switches' edges)."""
    a = ref_edge + min(0.0, err) - before
    b = ref_edge + max(0.0, err) + after
    if a < t[0] or b > t[-1]:
        raise RuntimeError(f"pump charge: window {a*1e9:.2f}..{b*1e9:.2f} ns outside the run")
    dv = lambda v: float(np.interp(b, t, v) - np.interp(a, t, v))  # noqa: E731
    return c1 * dv(vc1) + c2_total * dv(vctrl)


def sign_check(errs, charges, judged=20e-12):
    """(wrong, checked): cycles whose pump charge has the wrong sign for the edge error (fb
    late, error > 0, needs charge up, > 0), and cycles judged (errors under `judged` are not)."""
    if len(errs) != len(charges):
        raise ValueError(f"sign_check: {len(errs)} errors against {len(charges)} charges")
    checked = [(e, q) for e, q in zip(errs, charges) if abs(e) >= judged]
    if any(not np.isfinite(x) for pair in checked for x in pair):
        raise ValueError("sign_check: non-finite error or charge")
    return sum(1 for e, q in checked if e * q <= 0), len(checked)


def check_drift(errs, limit):
    """Raise when the edge errors' drift (see drift) exceeds limit; return it."""
    moved = drift(errs)
    if not abs(moved) <= limit:
        raise RuntimeError(f"edge errors drift by {moved*1e12:+.1f} ps over the locked stretch "
                           f"(at most {limit*1e12:.0f} ps)")
    return moved


def drift(errs):
    """Movement of the straight-line fit of the edge errors from the first to the last."""
    e = np.asarray(errs, dtype=float)
    if e.size < 3 or not np.all(np.isfinite(e)):
        raise ValueError(f"drift: {e.size} edge errors, need 3 finite")
    k = np.arange(e.size, dtype=float)
    return float(np.polyfit(k, e, 1)[0] * (e.size - 1))


def tr_figures(folder, meas, vdd, t_ref, k_lock, m_step, caps, name="tr"):
    """Figures of one transistor run: k_lock reference cycles from t_ref, then m_step cycles
    (after the reference's phase step in the stepped run).

    Over the locked stretch (t_ref to the k_lock-th reference edge): I's frequency and rising
    edges, the edge errors' drift, the supply power, and the state the step starts from (vctrl
    half a reference period before that edge, I's frequency over the period before it). Over
    the whole run: the reference edges and edge errors, the count (ring cycles per fb cycle)
    and the sign of the pump's charge against the edge error (caps = (C1, C2 + the v2i's
    capacitance))."""
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    n = k_lock + m_step
    ref_e = meas.crossings(t, w["v(ref)"], vdd / 2, "rise", t0=t_ref - 1e-9)
    fb_e = meas.crossings(t, w["v(fb)"], vdd / 2, "rise", t0=t_ref - 5e-9)
    if len(ref_e) < n:
        raise RuntimeError(f"{name}: {len(ref_e)} reference edges, expected {n}")
    ref_e = ref_e[:n]
    errs = meas.edge_errors(ref_e, fb_e)          # fb minus ref: > 0 when the reference leads

    # Locked stretch
    t0, t1 = ref_e[0], ref_e[k_lock]
    locked = errs[:k_lock]
    f_i = meas.frequency(t, w["v(clk_i)"], vdd / 2, t0=t0, t1=t1)
    i_e = meas.crossings(t, w["v(clk_i)"], vdd / 2, "rise", t0=t0, t1=t1)

    # State before the step
    vctrl_step = float(np.interp(t1 - T_REF / 2, t, w["v(vctrl)"]))
    f_i_step = meas.frequency(t, w["v(clk_i)"], vdd / 2, t0=ref_e[k_lock - 1], t1=t1)

    # Count over the run
    o45 = meas.differential(w, "v(xt.o45p)", "v(xt.o45n)")
    ck = meas.crossings(t, o45, 0.0, "rise", t0=fb_e[0])
    fbw = fb_e[fb_e < ref_e[-1] + T_REF / 2]
    counts = [int(((ck > a) & (ck <= b)).sum()) for a, b in zip(fbw[:-1], fbw[1:])]
    if len(counts) < n - 2:
        raise RuntimeError(f"{name}: only {len(counts)} whole fb cycles")

    # Sign of the pump's charge
    c1, c2_total = caps
    charges = [pump_charge(t, w["v(vctrl)"], w["v(xt.xlpf.vc1)"], r, e, c1, c2_total)
               for r, e in zip(ref_e, errs)]
    sign_errors, sign_checked = sign_check(errs, charges)

    return {
        "ref_edges": ref_e,
        "errs": errs,
        "charges": charges,
        "lock_offset": float(np.mean(locked)),
        "drift": drift(locked),
        "drift_all": drift(errs),
        "largest_err": float(np.max(np.abs(errs))),
        "count_errors": sum(1 for c in counts if c != N_DIV),
        "counts": counts,
        "sign_errors": sign_errors,
        "sign_checked": sign_checked,
        "f_i": f_i,
        "i_edges": i_e,
        "vctrl_step": vctrl_step,
        "f_i_step": f_i_step,
        "power_mw": 1e3 * meas.average_power_w(t, w["i(vdd)"], vdd, t0=t0, t1=t1),
        "f_i_start_mhz": meas.frequency(t, w["v(clk_i)"], vdd / 2, t0=t_ref - T_REF,
                                        t1=t_ref) / 1e6,
    }


# Two runs from the same state agree to numerical noise before the step: ngspice takes the
# same time points until the first reference corner that moves.
SAME_TOL = 0.1e-12


def _run_vector(x, what):
    if x is None:
        raise ValueError(f"{what}: no run")
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: {a.size} values, need a finite 1-D record")
    return a


def same_before_step(a, b, k_step, tol=SAME_TOL, what="runs"):
    """Check that two records of one value a reference cycle (edge times or edge errors) have
    as many cycles and agree within tol before index k_step; return the larger difference."""
    x, y = _run_vector(a, f"{what}, first"), _run_vector(b, f"{what}, second")
    if x.size != y.size:
        raise ValueError(f"{what}: {x.size} cycles against {y.size}")
    if not 0 <= k_step < x.size:
        raise ValueError(f"{what}: step at cycle {k_step} outside the {x.size} cycles")
    moved = float(np.max(np.abs(x[:k_step] - y[:k_step]))) if k_step else 0.0
    if not moved <= tol:
        k = int(np.argmax(np.abs(x[:k_step] - y[:k_step])))
        raise ValueError(f"{what}: cycle {k} differs by {moved*1e12:.3f} ps before the step "
                         f"(at most {tol*1e12:.2f} ps)")
    return moved


def check_reference_step(ref_stepped, ref_unstepped, k_step, lead, tol=SAME_TOL):
    """Check that the stepped run's reference edges are the unstepped run's up to k_step and
    `lead` earlier from there on."""
    same_before_step(ref_stepped, ref_unstepped, k_step, tol, "reference edges")
    moved = np.asarray(ref_unstepped, dtype=float)[k_step:] - np.asarray(ref_stepped)[k_step:]
    worst = float(np.max(np.abs(moved - lead)))
    if not worst <= tol:
        raise ValueError(f"reference edges: the step moves them by {moved.min()*1e12:.2f} to "
                         f"{moved.max()*1e12:.2f} ps, not {lead*1e12:.1f} ps")


def step_difference(stepped, unstepped, k_step, tol=SAME_TOL):
    """The step response: edge errors of the stepped run less those of the unstepped run from
    cycle k_step on. Both runs must have as many cycles and agree within tol before it."""
    same_before_step(stepped, unstepped, k_step, tol, "edge errors")
    return np.asarray(stepped, dtype=float)[k_step:] - np.asarray(unstepped, dtype=float)[k_step:]


def parse_model_errors(text, cycles):
    """The model's line 'edge_errors_s e1 e2 ...' as floats (s); raises when it is missing,
    repeated, short or not numeric."""
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("edge_errors_s")]
    if len(lines) != 1:
        raise ValueError(f"model: {len(lines)} lines of edge_errors_s, expected 1")
    try:
        errs = [float(x) for x in lines[0][1:]]
    except ValueError:
        raise ValueError(f"model: edge_errors_s not numeric: {' '.join(lines[0])[:120]}") from None
    if len(errs) < cycles or not all(math.isfinite(e) for e in errs):
        raise ValueError(f"model: {len(errs)} finite edge errors, expected {cycles}")
    return errs


def read_params(path, keys):
    """The model's parameter file (one key a line, then its numbers) as a dict of float lists;
    raises when a key of `keys` is missing, repeated or not numeric."""
    found = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#") or fields[0] not in keys:
                continue
            if fields[0] in found:
                raise ValueError(f"{path}:{n}: {fields[0]} given twice")
            try:
                values = [float(x) for x in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{n}: {fields[0]} not numeric") from None
            if not values or not all(math.isfinite(x) for x in values):
                raise ValueError(f"{path}:{n}: {fields[0]} has no finite value")
            found[fields[0]] = values
    missing = [k for k in keys if k not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- settling run

def settle_deck(includes, vdd, vs, fs, vctrl0, div_delay, t_stop, lag, c_v2i, lead=1e-9,
                t_pump=25e-9, rho=1.0, tau_slow=None):
    """PFD, pump, filter and bias on transistors; oscillator and divider behavioural.

    The phase-domain oscillator runs at f(vlag)/N (two integrators, x = cos, y = sin), f the
    sweep's piecewise-linear curve and vlag vctrl through the tuning path's first-order lag
    (tau = lag); the v2i's measured capacitance c_v2i loads vctrl. fb is its sin, advanced by
    the divider's delay, squared by two kit inverters like div's output. It starts at phase 0
    with vctrl preset, so its fb edges come at (k + phi) / f_fb; the reference leads the one
    after t_pump by `lead`. In lock the tuning path has a fast share rho of the gain and a slow
    line behind its filter (tau_slow): the curve is read at vs + rho (vlag - vs), vs vctrl
    through the slow filter, both starting at the preset vctrl.
    """
    if not lag > 0 or not c_v2i > 0:
        raise ValueError(f"settle_deck: lag {lag!r} and c_v2i {c_v2i!r} must be positive")
    if not 0 < rho <= 1 or (rho < 1 and not (tau_slow or 0) > 0):
        raise ValueError(f"settle_deck: rho {rho!r} and tau_slow {tau_slow!r} out of range")
    pts = " ".join(f"{v:.5f} {f / N_DIV:.6g}" for v, f in zip(vs, fs))
    f_fb = None
    for k in range(len(vs) - 1):
        if vs[k] <= vctrl0 <= vs[k + 1]:
            f_fb = (fs[k] + (vctrl0 - vs[k]) * (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])) / N_DIV
    if f_fb is None:
        raise RuntimeError("preset vctrl outside the swept window")
    phi = (2 * math.pi * f_fb * div_delay) % (2 * math.pi)
    # fb rises where sin(theta + phi) crosses 0 upwards: theta = 2 pi k - phi
    k0 = math.ceil(t_pump * f_fb + phi / (2 * math.pi))
    t_fb = (k0 - phi / (2 * math.pi)) / f_fb
    t_ref = t_fb - lead
    lines = ["* Avequad settling run: transistor PFD, pump, filter and bias; behavioural"
             " oscillator and divider fitted to this corner's sweep and divider delay"]
    lines += includes
    lines += [
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}", "vpreset preset 0 0",
        f"vcp_en cp_en 0 pwl(0 0 {t_ref - 2e-9:.5g} 0 {t_ref - 2e-9 + 50e-12:.5g} {vdd})",
    ] + reference(vdd, t_ref, t_stop) + [
        "xbias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int bias",
        # the other bias outputs each feed a PMOS diode, as their blocks do
        "xdv ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdd ib_div ib_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdg ib_gil ib_gil vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdi ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpfd vdd vss ref fb up upb dn dnb late pfd",
        # the pump in lock (lock high, ten fingers)
        "xcp vdd vss cp_en ib_cp up upb dn dnb vctrl en cp",
        "xlpf vdd vss preset vss vss vctrl lpf",
        "cw_vctrl vctrl vss 5f", "cw_fb fb vss 5f",
        "cw_up up vss 5f", "cw_upb upb vss 5f", "cw_dn dn vss 5f", "cw_dnb dnb vss 5f",
        # behavioural oscillator and divider: w = 2 pi f(vctrl)/N (in 1/ns), amplitude held at 1
        # the v2i's gates on vctrl, and the tuning path's lag (1 F, so dv/dt = current)
        f"cv2i vctrl vss {c_v2i:.4g}",
        f"glag 0 vlag cur = '{1 / lag:.6g}*(v(vctrl) - v(vlag))'",
        "clag vlag 0 1", "rlag vlag 0 1e12",
        # the slow line and the voltage the curve is read at
        f"gslow 0 vslow cur = '{1 / (tau_slow or 1.0):.6g}*(v(vctrl) - v(vslow))'",
        "cslow vslow 0 1", "rslow vslow 0 1e12",
        f"beff veff 0 v = 'v(vslow) + {rho:.6g}*(v(vlag) - v(vslow))'",
        f"bw w 0 v = '6.283185307e-9*pwl(v(veff), {pts.replace(' ', ', ')})'",
        "gx 0 x cur = '1e9*(-v(w)*v(y) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(x))'",
        "gy 0 y cur = '1e9*( v(w)*v(x) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(y))'",
        "cx x 0 1", "cy y 0 1", "rx x 0 1e12", "ry y 0 1e12",
        f"bfb fbs 0 v = '{vdd / 2} + {vdd / 2}*tanh(8*(v(y)*{math.cos(phi):.6f}"
        f" + v(x)*{math.sin(phi):.6f}))'",
        "xfo1 fbs vss vss vdd vdd fbi sky130_fd_sc_hd__inv_1",
        "xfo2 fbi vss vss vdd vdd fb sky130_fd_sc_hd__inv_2",
        f".ic v(x)=1 v(y)=0 v(vctrl)={vctrl0:.5f} v(xlpf.vc1)={vctrl0:.5f}"
        f" v(vlag)={vctrl0:.5f} v(vslow)={vctrl0:.5f}",
        ".options " + TRAN_OPTIONS,
        ".save v(ref) v(fb) v(vctrl) v(up) v(dn)",
        f".tran 25p {t_stop:.4g} 0 25p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata settle.txt v(ref) v(fb) v(vctrl)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", t_ref


def settle_figures(folder, meas, vdd, t_stop, n_lock=20, name="settle"):
    w = meas.read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    ref_e = meas.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb_e = meas.crossings(t, w["v(fb)"], vdd / 2, "rise")
    last = ref_e[(ref_e > t_stop - (n_lock + 0.5) * T_REF) & (ref_e < t_stop - 2e-9)]
    if len(last) < n_lock - 1:
        raise RuntimeError(f"settling run: {len(last)} reference edges in the lock window")
    errs = meas.edge_errors(last, fb_e)
    first = meas.edge_errors(ref_e[1:40], fb_e)  # the clearing pulse left out
    return {"lock_err_ps": 1e12 * max(abs(x) for x in errs),
            "offset_s": float(np.mean(errs)),
            "drift_s": drift(errs),
            "errs_last": list(errs),
            "errs_all": first}
