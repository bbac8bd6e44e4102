"""Decks of the whole Avequad loop (spice/avequad.sp) and the ngspice runs behind the loop bench.

Three decks share one bench around the top netlist:
  sweep  - vctrl held by the bench, reference idle, pump off: ring frequency at o0 per band code
           and control voltage (the loop picks its own preset band and vctrl from it);
  loop   - the closed loop from the preset band and vctrl, the reference edge placed a set time
           ahead of a feedback edge (the phase error), pump enabled just before that edge.
The bench around the top: a 100 MHz reference with 100 ps edges through 100 ohm, static control
bits, 50 fF on clk_i and clk_q, the supply from {vdd}. The caller supplies the include lines
(signoff's header and cells, or the bring-up stand-ins) and the top's subckt name.
"""
import os
import subprocess

F_REF = 100e6
T_REF = 1.0 / F_REF


def _bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def bench_top(vdd, code, n_div, top="avequad", vctrl=None, ref_delay=None,
              cp_en_at=None, ring_en_at=0.5e-9, quad_en=True):
    """Bench lines around the top netlist: supplies, control bits, reference, loads."""
    b = _bits(code, 4)
    ld = _bits(n_div - 1, 3)
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vss vss 0 0",
    ]
    for k in range(4):
        lines.append(f"vb{k} b{k} 0 {vdd * b[k]}")
    for k in range(3):
        lines.append(f"vld{k} ld{k} 0 {vdd * ld[k]}")
    lines += [
        f"vbias_en bias_en 0 {vdd}",
        # the ring's start kick: en low holds o0p low and o0n high until released
        f"vring_en ring_en 0 pwl(0 0 {ring_en_at:.4g} 0 {ring_en_at + 50e-12:.4g} {vdd})",
        "vpreset preset 0 0",
        f"vquad_en quad_en 0 {vdd if quad_en else 0}",
    ]
    if cp_en_at is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {cp_en_at:.5g} 0 {cp_en_at + 50e-12:.5g} {vdd})")
    if ref_delay is None:
        lines.append("vrefs refs 0 0")
    else:
        # 100 MHz, 100 ps edges, 50 % duty, through a 100 ohm source impedance
        lines.append(f"vrefs refs 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p 4.9n 10n)")
    lines.append("rref refs ref 100")
    if vctrl is not None:
        lines.append(f"vctl vctrl 0 {vctrl}")
    lines += [
        "cli clk_i 0 50f",
        "clq clk_q 0 50f",
        f"xt vdd vss ref b0 b1 b2 b3 ld0 ld1 ld2 bias_en ring_en preset cp_en quad_en"
        f" clk_i clk_q fb late vctrl {top}",
    ]
    return lines


def sweep_deck(includes, vdd, points, t_run=24e-9, top="avequad"):
    """One ngspice session: o0p/o0n at each (code, vctrl) point, written to sweep_K.txt."""
    code0, v0 = points[0]
    lines = ["* Avequad ring sweep around the whole top (pump off, reference idle)"]
    lines += includes
    lines += bench_top(vdd, code0, 8, top=top, vctrl=v0)
    step = 1.0 / 1.2e9 / 50  # 50 steps a cycle at the fastest band
    lines += [
        ".options method=trap",
        ".save v(xt.o0p) v(xt.o0n)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for i, (code, v) in enumerate(points):
        b = _bits(code, 4)
        for k in range(4):
            lines.append(f"alter vb{k} dc = {vdd * b[k]}")
        lines.append(f"alter vctl dc = {v}")
        lines.append(f"tran {step:.4g} {t_run:.4g} 0 {step:.4g}")
        lines.append(f"wrdata sweep_{i}.txt v(xt.o0p) v(xt.o0n)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_frequencies(folder, points, meas, t_from=10e-9):
    """Frequency (Hz) at o0 for each sweep point, from the run's second part; raises if any fails."""
    freqs = []
    for i, _ in enumerate(points):
        w = meas.read_wrdata(os.path.join(folder, f"sweep_{i}.txt"))
        d = meas.differential(w, "v(xt.o0p)", "v(xt.o0n)")
        freqs.append(meas.frequency(w["time"], d, 0.0, t0=t_from))
    return freqs


def run_ngspice(deck_text, folder, name):
    """Write deck, run ngspice in batch in folder, return its output; raise on failure."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    log = os.path.join(folder, name + ".log")
    p = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(out)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {p.returncode}); see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "singular matrix"):
        if bad in out:
            raise RuntimeError(f"ngspice reported '{bad}' on {name}; see {log}")
    return out


def loop_deck(includes, vdd, code, vctrl0, ref_delay, cp_en_at, t_stop, top="avequad",
              prerun=False):
    """The closed loop (or, with prerun, the same start with the pump off and no reference)."""
    lines = ["* Avequad closed loop from a preset band and vctrl with a phase error"]
    lines += includes
    lines += bench_top(vdd, code, 8, top=top,
                       ref_delay=None if prerun else ref_delay,
                       cp_en_at=None if prerun else cp_en_at)
    step = 1.0 / 800e6 / 200  # 200 time steps a cycle at 800 MHz
    lines += [
        f".ic v(vctrl)={vctrl0:.5f}",
        ".options method=trap",
        ".save v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl) v(late) i(vdd)",
        f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {'prerun' if prerun else 'loop'}.txt v(ref) v(fb) v(clk_i) v(clk_q) v(vctrl)"
        " v(late) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pick_band(includes, folder, vdd, meas, f_target, top="avequad"):
    """Band code nearest f_target at vmid, and the vctrl that gives f_target in it.

    First all 16 codes at vmid, then three control points in the chosen band; vctrl is
    interpolated on the measured curve. Returns (code, vctrl, table) or raises when the target
    is outside the chosen band's window.
    """
    vmid = vdd / 2
    pts = [(c, vmid) for c in range(16)]
    run_ngspice(sweep_deck(includes, vdd, pts, top=top), folder, "sweep_codes")
    f_codes = sweep_frequencies(folder, pts, meas)
    code = min(range(16), key=lambda c: abs(f_codes[c] - f_target))
    lo, hi = 0.4, vdd - 0.4
    vs = [lo, (lo + vmid) / 2, vmid, (vmid + hi) / 2, hi]
    pts2 = [(code, v) for v in vs]
    run_ngspice(sweep_deck(includes, vdd, pts2, top=top), folder, "sweep_band")
    f_band = sweep_frequencies(folder, pts2, meas)
    if not (min(f_band) <= f_target <= max(f_band)):
        raise RuntimeError(f"{f_target/1e6:.0f} MHz is outside band {code}: "
                           f"{min(f_band)/1e6:.1f}..{max(f_band)/1e6:.1f} MHz")
    # piecewise-linear inverse on the monotonic segment that holds the target
    for k in range(len(vs) - 1):
        fa, fb_ = f_band[k], f_band[k + 1]
        if (fa - f_target) * (fb_ - f_target) <= 0 and fa != fb_:
            v = vs[k] + (f_target - fa) * (vs[k + 1] - vs[k]) / (fb_ - fa)
            return code, v, {"f_codes": f_codes, "vs": vs, "f_band": f_band}
    raise RuntimeError("no control voltage found for the target (tuning curve not monotonic)")


def place_reference(folder, meas, vdd, t_after=40e-9, lead=1e-9):
    """From the prerun's fb edges: the reference delay that puts a reference edge `lead` ahead
    of the first fb edge after t_after, and the time to enable the pump (2 ns before it)."""
    w = meas.read_wrdata(os.path.join(folder, "prerun.txt"))
    e = meas.crossings(w["time"], w["v(fb)"], vdd / 2, "rise", t0=t_after)
    t_fb = e[0]
    t_ref = t_fb - lead
    ref_delay = t_ref % T_REF
    return ref_delay, t_ref - 2e-9, t_ref


def loop_figures(folder, meas, vdd, t_stop, t_last=0.3e-6, n_lock=20):
    """Figures of the closed-loop run: lock error, spur, deterministic jitter, power."""
    w = meas.read_wrdata(os.path.join(folder, "loop.txt"))
    t = w["time"]
    t0 = t_stop - t_last
    ref_e = meas.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb_e = meas.crossings(t, w["v(fb)"], vdd / 2, "rise")
    last_ref = ref_e[ref_e > t_stop - n_lock * T_REF - 0.5 * T_REF]
    last_ref = last_ref[last_ref < t_stop - 2e-9]
    if len(last_ref) < n_lock - 1:
        raise RuntimeError(f"only {len(last_ref)} reference edges in the lock window")
    errs = meas.edge_errors(last_ref, fb_e)
    lock_err = max(abs(x) for x in errs)
    i_e = meas.crossings(t, w["v(clk_i)"], vdd / 2, "rise", t0=t0)
    dj = meas.pk_pk(meas.tie(i_e))
    spur = meas.spur_dbc(i_e, F_REF)
    p = meas.average_power_w(t, w["i(vdd)"], vdd, t0=t0, t1=t_stop)
    return {
        "lock_err_ps": lock_err * 1e12,
        "spur_dbc": spur,
        "dj_pp_ps": dj * 1e12,
        "power_mw": p * 1e3,
        "f_i_mhz": meas.frequency(t, w["v(clk_i)"], vdd / 2, t0=t0) / 1e6,
    }
