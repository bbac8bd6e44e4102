#!/usr/bin/env python3
"""Loop bench (command): the Avequad loop at the run's corner, N = 8, 800 MHz, schematic.

The whole loop on transistors for 1.0 us at 200 steps a cycle is too slow for a bench
(doc/notes/loop-transistor-cpu.md), so the specification's two runs stand in for it
(benches/loopdeck.py):
 1. the model bench's block simulations at this corner (benches/model.py, block_params without
    the noise parts): every band's tuning curve, the logic's band and vctrl for 800 MHz, the
    tuning path's first-order lag, the v2i's capacitance on vctrl, R, C1 and C2;
 2. pre-runs of the top on transistors, the reference following fb and the pump on from the
    operating point, the quadrature integrator held (a settled quadrature loop holds its trim;
    released here, its slow ramp would pull the loop through the whole run), correct the preset
    vctrl until I runs within 0.02 % of 800 MHz, and give the feedback edges and the divider's
    delay;
 3. the settling run: PFD, pump, filter and bias on transistors, oscillator and divider
    behavioural (the band's tuning curve behind the lag, the v2i's capacitance on vctrl), from
    the preset vctrl with a 1 ns phase error, 1.0 us: the lock error and the loop's static
    offset over the last 20 reference cycles;
 4. the transistor run, every block (spice/avequad.sp), as the pre-runs until the reference
    turns periodic on the feedback edges at the static offset: K_LOCK reference cycles in lock
    give I's spur and deterministic jitter and the power; then the reference steps STEP_LEAD
    ahead and M_STEP cycles give the step response; the count and the pump charge's sign over
    the whole run;
 5. the model (build/model/avequad_model --step) on the same step from the same band and
    vctrl, its ring as far off 800 MHz as I ran over the locked stretch, against the
    transistor run.
Figures: lock_err_ps (3), spur_dbc, dj_pp_ps, power_mw, count_errors, sign_errors (4),
model_error_pct (5). Exits non-zero when a simulation or a measurement fails. When I runs more
than 0.05 % off 800 MHz over the locked stretch or its edge errors drift, spur_dbc, dj_pp_ps and
model_error_pct are not given, and when the step response has no peak or does not settle inside
its window, model_error_pct is not given, so those rows fail as unmeasured.
"""
import math
import os
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402
import model  # noqa: E402

F_TARGET = 800e6
F_TOL = 5e-4        # I's frequency off 800 MHz over the locked stretch
F_AIM = 2e-4        # the pre-runs' aim, inside F_TOL
DRIFT_MAX = 20e-12  # edge errors' straight-line movement over the locked stretch
K_LOCK = 6          # locked reference cycles: spur over 5 whole periods, jitter, power
M_STEP = 22         # reference cycles after the phase step, past the overshoot's peak
STEP_LEAD = 100e-12
SETTLE_BAND = 0.2   # settling threshold, a share of the step
T_PLACE = 55e-9     # the ring's start has settled (doc/notes/loop-start-drift.md)
T_PRERUN = 65.5e-9  # one fb period past T_PLACE
PRESET_TRIES = 5
BIAS_STARTED = 0.3  # V on the bias core's gate; near 0 V while unstarted
TR_STEPS = 60       # time steps an 800 MHz cycle in the runs of the whole top (20.8 ps)
T_SETTLE = 1.0e-6   # settling run
PARAMS = ("vctrl_points", "lag_s", "c_v2i_f", "r_ohm", "c1_f", "c2_f", "icp_up_a", "icp_dn_a")

MODEL_BINARY = os.path.join(ROOT, "build", "model", "avequad_model")
NOISE_KEYS = ("ring_sphi_a", "ring_sphi_b", "cp_noise_a2_hz", "cp_flicker_a2", "ref_jitter_s2_hz",
              "div_jitter_s2_hz")


def cpu_minutes():
    """CPU minutes of the ngspice runs so far (children of this process)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def stage(t_wall, cpu):
    return f"{(time.time() - t_wall)/60:.1f} min, {cpu_minutes() - cpu:.1f} CPU-min"


def lag_cost_deg(vs, fs, v, lag, c_v2i, r, c1, c2, icp):
    """Phase the tuning path's lag and the v2i's capacitance take at the crossover, from the
    filter and the band's gain at v: (crossover in Hz, degrees)."""
    k = next((j for j in range(len(vs) - 1) if vs[j + 1] >= v), len(vs) - 2)
    kv = (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])
    fc = icp * r * kv / (2 * math.pi * ld.N_DIV)
    pole = lambda c: (c + c1) / (2 * math.pi * r * c * c1)  # noqa: E731
    cost = math.degrees(math.atan(2 * math.pi * fc * lag)
                        + math.atan(fc / pole(c2 + c_v2i)) - math.atan(fc / pole(c2)))
    return fc, cost


def model_step(params, code, vctrl0, lead, cycles, offset):
    """The model's edge errors after the phase step, from lock at vctrl0 in band code, the ring
    running offset (a share) off N x f_ref as the transistor run's locked stretch did.

    The model takes its noise keys all or none, and block_params without the noise parts still
    writes the pump's two, so the step run gets a copy of the file without them."""
    if not os.access(MODEL_BINARY, os.X_OK):
        return None
    step_params = os.path.join(os.path.dirname(params), "params_step.txt")
    with open(params) as f, open(step_params, "w") as g:
        g.writelines(ln for ln in f if not ln.split()[:1] or ln.split()[0] not in NOISE_KEYS)
    cmd = [MODEL_BINARY, step_params, "--step", str(ld.N_DIV), str(code), f"{vctrl0:.5f}",
           f"{lead:.4g}", str(cycles), f"{offset:.6g}"]
    done = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(cmd)} exited with {done.returncode}: "
                           f"{done.stderr.strip()[-300:]}")
    return ld.parse_model_errors(done.stdout, cycles)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    top = cells + [f".include {os.path.join(ROOT, 'spice', 'avequad.sp')}"]
    t0, c0 = time.time(), cpu_minutes()

    # Block parameters: band, preset, tuning lag, the v2i's capacitance, filter
    # Three control points (the window's ends and vmid): the extracted ring's sweep at five
    # would take a third of the bench's 20 minutes
    lo, hi = model.WINDOW_EDGE, vdd - model.WINDOW_EDGE
    params = model.block_params(folder, vdd, corner, cells, noise=False,
                                curve_levels=[lo, vdd / 2, hi])
    bands = ld.read_params(params, tuple(f"f_band_{c}" for c in range(16)))
    p = ld.read_params(params, PARAMS)
    vs = p["vctrl_points"]
    curves = {c: bands[f"f_band_{c}"] for c in range(16)}
    code, v0 = model.lock_point(vdd, vs, curves, F_TARGET)
    fs = curves[code]
    lag, c_v2i = p["lag_s"][0], p["c_v2i_f"][0]
    r, c1, c2 = p["r_ohm"][0], p["c1_f"][0], p["c2_f"][0]
    icp = (sum(p["icp_up_a"]) + sum(p["icp_dn_a"])) / (len(p["icp_up_a"]) + len(p["icp_dn_a"]))
    fc, cost = lag_cost_deg(vs, fs, v0, lag, c_v2i, r, c1, c2, icp)
    print(f"[block parameters, {corner}, schematic blocks, extracted ring] band {code}: "
          + ", ".join(f"{f/1e6:.1f} MHz at {v:.3f} V" for v, f in zip(vs, fs))
          + f"; preset vctrl {v0:.4f} V; tuning lag {lag*1e9:.2f} ns and the v2i's "
          f"{c_v2i*1e15:.0f} fF on C2 ({c2*1e15:.0f} fF) take {cost:.1f} deg of phase margin at "
          f"the {fc/1e6:.1f} MHz crossover; {stage(t0, c0)}", flush=True)

    # Correct the preset from I's frequency in the pre-runs
    t1, c1_cpu = time.time(), cpu_minutes()
    vset, tried = v0, []
    for attempt in range(1, PRESET_TRIES + 1):
        ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, T_PRERUN, cp_en_at=0.0,
                                  quad_en_at=ld.T_IDLE, track=True, name="prerun",
                                  steps_per_cycle=TR_STEPS),
                       folder, "prerun")
        t_ref, _ = ld.place_reference(folder, meas, vdd, 0.0, T_PLACE)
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
    ld.check_tracking(folder, meas, vdd, t_ref)
    div_delay = ld.divider_delay(folder, meas, vdd, 10e-9)
    print(f"[pre-runs, {corner}] divider delay {div_delay*1e12:.0f} ps; {stage(t1, c1_cpu)}",
          flush=True)

    # Settling run: lock error and the static offset
    t3, c3 = time.time(), cpu_minutes()
    deck, _ = ld.settle_deck(cells, vdd, vs, fs, v0, div_delay, T_SETTLE, lag, c_v2i)
    ld.run_ngspice(deck, folder, "settle")
    st = ld.settle_figures(folder, meas, vdd, T_SETTLE)
    print(f"[settling run, {corner}, transistor PFD/pump/filter, behavioural oscillator and "
          f"divider behind the tuning lag] first edge errors "
          + " ".join(f"{e*1e12:.0f}" for e in st["errs_all"][:12])
          + f" ps; static offset {st['offset_s']*1e12:+.1f} ps over the last 20 cycles; "
          f"{stage(t3, c3)}", flush=True)
    print(f"lock_err_ps = {st['lock_err_ps']:.4g}")

    # Transistor run: in lock at the static offset, then the phase step
    t2, c2_cpu = time.time(), cpu_minutes()
    t_ref, _ = ld.place_reference(folder, meas, vdd, st["offset_s"], T_PLACE)
    t_stop = t_ref + (K_LOCK + M_STEP - 1) * ld.T_REF + 3e-9
    ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, t_stop, t_ref, cp_en_at=0.0,
                              quad_en_at=ld.T_IDLE, track=True, step=(K_LOCK, STEP_LEAD),
                              name="tr", steps_per_cycle=TR_STEPS), folder, "tr")
    tr_cpu_s, tr_span_s = 60 * (cpu_minutes() - c2_cpu), t_stop
    tr = ld.tr_figures(folder, meas, vdd, t_ref, K_LOCK, M_STEP, (c1, c2 + c_v2i))
    step = tr["step_errs"]
    threshold = SETTLE_BAND * STEP_LEAD
    print(f"[transistor run, {corner}, schematic blocks, extracted ring] reference periodic from {t_ref*1e9:.2f} ns, "
          f"I at {tr['f_i_start_mhz']:.3f} MHz before it: edge errors (fb - ref) "
          + " ".join(f"{e*1e12:.0f}" for e in tr["errs"][:K_LOCK]) + " ps locked, then "
          + " ".join(f"{e*1e12:.0f}" for e in tr["errs"][K_LOCK:])
          + f" ps after a {STEP_LEAD*1e12:.0f} ps step; pump charge "
          + " ".join(f"{q*1e15:.1f}" for q in tr["charges"]) + " fC; counts "
          + " ".join(str(c) for c in tr["counts"])
          + f"; locked: I at {tr['f_i']/1e6:.3f} MHz ({(tr['f_i']/F_TARGET - 1)*100:+.3f} %), "
          f"offset {tr['lock_offset']*1e12:+.1f} ps, drift {tr['drift']*1e12:+.1f} ps; "
          f"sign checked on {tr['sign_checked']} cycles; {stage(t2, c2_cpu)}", flush=True)

    # Judge the locked stretch
    if tr["sign_checked"] == 0:
        raise RuntimeError("transistor run: no cycle with an edge error to check the sign on")
    print(f"power_mw = {tr['power_mw']:.4g}")
    print(f"count_errors = {tr['count_errors']}")
    print(f"sign_errors = {tr['sign_errors']}")
    try:
        ld.check_frequency(tr["f_i"], F_TARGET, F_TOL, "transistor run, locked stretch")
        ld.check_drift(tr["errs"][:K_LOCK], DRIFT_MAX)
    except RuntimeError as exc:
        # A stretch that is not locked gives no spur, jitter or step response: those rows
        # stay unmeasured (and so fail) rather than take the figures of a moving clock.
        print(f"[transistor run, {corner}] not locked: {exc}; spur_dbc, dj_pp_ps and "
              "model_error_pct are not given", flush=True)
        print(f"[loop bench, {corner}] {stage(t0, c0)} in all")
        return

    # Measure the locked stretch
    spur = meas.spur_dbc(tr["i_edges"], ld.F_REF, F_TARGET, tol=F_TOL)
    dj_pp = meas.pk_pk(meas.tie(tr["i_edges"]))
    print(f"spur_dbc = {spur:.4g}")
    print(f"dj_pp_ps = {dj_pp*1e12:.4g}", flush=True)

    # Measure the step
    try:
        peak = meas.step_peak(step)
        settle = meas.settling_cycles(step, threshold)
    except ValueError as exc:
        # The other rows stand; only the model comparison stays unmeasured (and so fails).
        print(f"[step response, {corner}] not measured: {exc}; model_error_pct is not given",
              flush=True)
        print(f"[loop bench, {corner}] {stage(t0, c0)} in all")
        return
    print(f"[step response, {corner}] peak {peak*1e12:.1f} ps after the first zero crossing, "
          f"first within {threshold*1e12:.0f} ps after {settle:.2f} reference cycles", flush=True)

    # Model against the transistor run on the same step
    c4 = cpu_minutes()
    offset = tr["f_i"] / F_TARGET - 1
    model_errs = model_step(params, code, vset, STEP_LEAD, 3 * M_STEP, offset)
    if model_errs is None:
        raise RuntimeError(f"no {MODEL_BINARY} (make model): model_error_pct can't be given")
    model_cpu_s, model_span_s = 60 * (cpu_minutes() - c4), 3 * M_STEP * ld.T_REF
    print(f"[model, {corner}] run time {model_cpu_s*1e3:.1f} CPU-ms for {model_span_s*1e9:.0f} ns "
          f"against the transistor run's {tr_cpu_s:.0f} CPU-s for {tr_span_s*1e9:.0f} ns: "
          f"{(tr_cpu_s / tr_span_s) / max(model_cpu_s / model_span_s, 1e-9):.0f} times faster "
          "a simulated second", flush=True)
    print(f"[model, {corner}] edge errors after the same step, the ring {offset*100:+.3f} % off "
          + " ".join(f"{e*1e12:.0f}" for e in model_errs) + " ps", flush=True)
    peak_x = meas.step_peak(model_errs)
    settle_x = meas.settling_cycles(model_errs, threshold)
    error = meas.step_model_error_pct(step, model_errs, threshold)
    print(f"[model, {corner}] peak {peak_x*1e12:.1f} ps, first within "
          f"{threshold*1e12:.0f} ps after {settle_x:.2f} reference cycles", flush=True)
    print(f"model_error_pct = {error:.4g}")
    print(f"[loop bench, {corner}] {stage(t0, c0)} in all")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a check that can't run fails
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
