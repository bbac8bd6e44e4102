#!/usr/bin/env python3
"""Loop bench (command): the Avequad loop at the run's corner, N = 8, 800 MHz, schematic.

The whole loop on transistors for 1.0 us at 200 steps a cycle is too slow for a bench
(doc/notes/loop-transistor-cpu.md), so the specification's two runs stand in for it
(benches/loopdeck.py):
 1. the block simulations the step needs at this corner (benches/model.py, block_params for a
    phase-step file: no noise, ISF kicks, late or presets): bands 0 to 3 at three control
    points, the logic's band and vctrl for 800 MHz, the ring there with the real divider and
    lock high (the tuning path's first-order lag, the v2i's capacitance on vctrl, the divider
    delay, I's frequency for the first preset), R, C1 and C2, the pump and the PFD;
 2. pre-runs of the top on transistors, the reference following fb and the pump on from the
    operating point, the quadrature integrator held (a settled quadrature loop holds its trim;
    released here, its slow ramp would pull the loop through the whole run), correct the preset
    vctrl until I runs within 0.02 % of 800 MHz, and give the feedback edges and the divider's
    delay. lock is low from the operating point, as in acquisition (the slow line bypassed and
    following vctrl, the pump on its acquisition fingers), and rises as the logic raises it, a
    flop clocked by the reference out of clear from T_LOCK;
 3. the settling run: PFD, pump, filter and bias on transistors, oscillator and divider
    behavioural (the band's tuning curve behind the lag, the v2i's capacitance on vctrl), from
    the preset vctrl with a SETTLE_LEAD phase error, T_SETTLE long: the lock error and the loop's
    static offset over the last 20 reference cycles, given only when those cycles' straight-line
    fit moves by at most SETTLE_DRIFT_MAX (a tail is no static error);
 4. two transistor runs of the top, every block (spice/avequad.sp), as the pre-runs until the
    reference turns periodic on the feedback edges at the static offset. They share their start
    through ngspice snapshots: the last pre-run's at T_SNAP_PRE, continued through the locked
    stretch (tr_locked) to a second snapshot T_BEFORE_STEP ahead of the step, and both run on
    side by side from that one state: tr_stepped, whose reference steps STEP_LEAD ahead after
    K_LOCK reference cycles, and tr_unstepped, whose reference does not. The step record runs
    PAST_PEAK cycles past the peak of the model's step from the preset. tr_unstepped must hold
    lock over its whole record (its edge errors' straight-line fit moving by at most
    TR_DRIFT_MAX): it gives the largest edge error, and over its K_LOCK locked cycles I's spur,
    deterministic jitter and the power; the step response is tr_stepped's edge errors less
    tr_unstepped's; the count over both runs, the pump charge's sign over tr_stepped;
 5. the model (build/model/avequad_model --step) from the transistor runs' state at the step
    (band, vctrl, I's frequency offset over the period before it), once with the step and
    once without, its step response again the difference, against the transistor runs', with
    the tail's charge a cycle of both.
In the sign-off run the bench stops after step 3: at the charge tolerance that resolves the pump
(TRAN_OPTIONS) steps 2, 4 and 5 take it to 16 to 20+ minutes a corner, past 60 % of its time-out,
so they run outside it (make loop CORNER=..., which sets AVEQUAD_LOOP_TRANSISTOR_RUNS=1), and the
rows they give are listed in signoff/pending with the figures of those runs.
Figures: settle_drift_ps, lock_err_ps (3), tr_drift_ps, lock_tr_ps, spur_dbc, dj_pp_ps,
power_mw, count_errors, sign_errors (4), model_error_pct (5). Exits non-zero when a simulation
or a measurement fails. When I runs more than 0.05 % off 800 MHz over the locked stretch or
tr_unstepped's edge errors drift, lock_tr_ps, spur_dbc, dj_pp_ps and model_error_pct are not
given; when the step response has no peak or does not settle inside its window, or the model's
peak lies within PAST_PEAK cycles of the record's end, model_error_pct is not given; so those
rows fail as unmeasured. Two runs that differ before the step, in their reference or their
edge errors, fail the bench.
"""
import math
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402
import model  # noqa: E402

F_TARGET = 800e6
F_TOL = 5e-4        # I's frequency off 800 MHz over the locked stretch
F_AIM = 2e-4        # the pre-runs' aim, inside F_TOL
TR_DRIFT_MAX = 3e-12     # the unstepped run's straight-line movement over its whole record
SETTLE_DRIFT_MAX = 2e-12  # the settling run's over its last 20 cycles
K_LOCK = 6          # locked reference cycles: spur over 5 whole periods, jitter, power
PAST_PEAK = 5       # the step record runs this many cycles past the model's peak
M_STEP_MAX = 40     # longest step record
STEP_LEAD = 100e-12
SETTLE_BAND = 0.2   # settling threshold, a share of the step
T_PLACE = 55e-9     # the ring's start has settled (doc/notes/loop-start-drift.md)
T_PRERUN = 65.5e-9  # one fb period past T_PLACE
T_SNAP_PRE = 50e-9  # the pre-run's snapshot, before the tracking reference can switch
T_LOCK = 25e-9      # lock's flop leaves reset: lock rises at the next reference edge, so the
                    # slow line follows vctrl through the pre-run's start, as in acquisition
T_BEFORE_STEP = 2e-9  # the locked stretch's snapshot, this long before the step's edge
PRESET_TRIES = 5
BIAS_STARTED = 0.3  # V on the bias core's gate; near 0 V while unstarted
TR_STEPS = 60       # time steps an 800 MHz cycle in the runs of the whole top (20.8 ps)
T_SETTLE = 1.2e-6   # settling run
SETTLE_LEAD = 0.0  # the reference on the computed fb edge: the fb path adds about 0.1 ns
TRANSISTOR_RUNS = os.environ.get("AVEQUAD_LOOP_TRANSISTOR_RUNS") == "1"  # make loop sets it
SWEPT_CODES = range(4)   # 800 MHz is in band 0, 1 and 2 at ss, tt and ff; a pick of band 3 fails
PARAMS = ("vctrl_points", "lag_s", "c_v2i_f", "r_ohm", "c1_f", "c2_f", "icp_up_a", "icp_dn_a",
          "kv_fast_ratio", "slow_tau_s", "div_delay_s")

MODEL_BINARY = os.path.join(ROOT, "build", "model", "avequad_model")
NOISE_KEYS = ("ring_sphi_a", "ring_sphi_b", "cp_noise_a2_hz", "cp_flicker_a2", "ref_jitter_s2_hz",
              "div_jitter_s2_hz")


def cpu_minutes():
    """CPU minutes of the ngspice runs so far (children of this process)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def stage(t_wall, cpu):
    return f"{(time.time() - t_wall)/60:.1f} min, {cpu_minutes() - cpu:.1f} CPU-min"


def curve_slope(vs, fs, v):
    """Slope of the piecewise-linear curve (vs, fs) on the segment that holds v."""
    k = next((j for j in range(len(vs) - 1) if vs[j + 1] >= v), len(vs) - 2)
    return (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])


def lag_cost_deg(vs, fs, v, lag, c_v2i, r, c1, c2, icp):
    """Phase the tuning path's lag and the v2i's capacitance take at the crossover, from the
    filter and the band's gain at v: (crossover in Hz, degrees)."""
    kv = curve_slope(vs, fs, v)
    fc = icp * r * kv / (2 * math.pi * ld.N_DIV)
    pole = lambda c: (c + c1) / (2 * math.pi * r * c * c1)  # noqa: E731
    cost = math.degrees(math.atan(2 * math.pi * fc * lag)
                        + math.atan(fc / pole(c2 + c_v2i)) - math.atan(fc / pole(c2)))
    return fc, cost


def model_step(params, code, vctrl0, lead, cycles, offset):
    """The model's edge errors after a phase step of `lead` (0 for the run without it), from
    vctrl0 in band code, the ring running offset (a share) off N x f_ref.

    The model takes its noise keys all or none, and block_params without the noise parts still
    writes the pump's two, so the step run gets a copy of the file without them."""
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


def in_folder(includes, folder):
    """Include lines with their paths resolved from folder, for a run in a folder below it."""
    lines = []
    for line in includes:
        keyword, path = line.split(None, 1)
        lines.append(f"{keyword} {os.path.abspath(os.path.join(folder, path))}")
    return lines


def settle_figures(folder, vdd, corner, settle_job, t_start):
    """Wait for the settling run and print its figures: settle_drift_ps always, lock_err_ps only
    when the last 20 cycles have settled (a tail is no static error). Returns its figures."""
    settle_job.wait()
    st = ld.settle_figures(folder, meas, vdd, T_SETTLE)
    print(f"[settling run, {corner}, transistor PFD/pump/filter, behavioural oscillator and "
          f"divider behind the tuning lag] first edge errors "
          + " ".join(f"{e*1e12:.0f}" for e in st["errs_all"][:12])
          + f" ps; last 20 "
          + " ".join(f"{e*1e12:.1f}" for e in st["errs_last"])
          + f" ps: static offset {st['offset_s']*1e12:+.1f} ps, drift {st['drift_s']*1e12:+.2f} ps; "
          f"{(time.time() - t_start)/60:.1f} min", flush=True)
    print(f"settle_drift_ps = {abs(st['drift_s'])*1e12:.4g}")
    if abs(st["drift_s"]) <= SETTLE_DRIFT_MAX:
        print(f"lock_err_ps = {st['lock_err_ps']:.4g}")
    else:
        print(f"[settling run, {corner}] not settled (drift over {SETTLE_DRIFT_MAX*1e12:.0f} ps): "
              "lock_err_ps is not given", flush=True)
    return st


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    top = cells + [f".include {os.path.join(ROOT, 'spice', 'avequad.sp')}"]
    t0, c0 = time.time(), cpu_minutes()

    # Block parameters: band, preset, tuning lag, the v2i's capacitance, filter
    # The six fastest bands at three control points (the window's ends and vmid): the
    # logic's band for 800 MHz lies there at every corner, and block_params fails if a slower
    # one could hold it
    lo, hi = model.WINDOW_EDGE, vdd - model.WINDOW_EDGE
    at_lock = {}
    params = model.block_params(folder, vdd, corner, cells, noise=False,
                                curve_levels=[lo, vdd / 2, hi], codes=SWEPT_CODES,
                                figures=at_lock, step_only=True, f_run_at=T_PLACE + 2.5e-9)
    bands = ld.read_params(params, tuple(f"f_band_{c}" for c in SWEPT_CODES))
    p = ld.read_params(params, PARAMS)
    vs = p["vctrl_points"]
    curves = {c: bands[f"f_band_{c}"] for c in SWEPT_CODES}
    code, v_curve = model.lock_point(vdd, vs, curves, F_TARGET)
    fs = curves[code]

    # Preset: the curve's vctrl for 800 MHz, moved by what the ring at that vctrl ran off it with
    # the real divider and lock high (the curve is swept with lock low), read where the pre-runs
    # read I: the ring still creeps then
    v0 = v_curve + (F_TARGET - at_lock["f_run_hz"]) / curve_slope(vs, fs, v_curve)
    lag, c_v2i = p["lag_s"][0], p["c_v2i_f"][0]
    r, c1, c2 = p["r_ohm"][0], p["c1_f"][0], p["c2_f"][0]
    icp = (sum(p["icp_up_a"]) + sum(p["icp_dn_a"])) / (len(p["icp_up_a"]) + len(p["icp_dn_a"]))
    fc, cost = lag_cost_deg(vs, fs, v0, lag, c_v2i, r, c1, c2, icp)
    print(f"[block parameters, {corner}, schematic blocks, extracted ring] band {code}: "
          + ", ".join(f"{f/1e6:.1f} MHz at {v:.3f} V" for v, f in zip(vs, fs))
          + f"; 800 MHz at {v_curve:.4f} V on the curve, {at_lock['f_run_hz']/1e6:.2f} MHz there "
          f"with the real divider and lock high, so the pre-runs start at {v0:.4f} V; tuning lag "
          f"{lag*1e9:.2f} ns and the v2i's {c_v2i*1e15:.0f} fF on C2 ({c2*1e15:.0f} fF) take {cost:.1f} deg of phase margin at "
          f"the {fc/1e6:.1f} MHz crossover; {stage(t0, c0)}", flush=True)

    # Settling run: lock error and the static offset. It runs beside the pre-runs (one more
    # ngspice thread), with the divider's delay from the block simulation of the ring at the lock
    # point (within 2 ps of the pre-runs' in the CI run of f0db428), so the bench's wall time
    # stays inside its 20 minutes on a slower machine.
    t3 = time.time()
    deck, _ = ld.settle_deck(cells, vdd, vs, fs, v_curve, p["div_delay_s"][0], T_SETTLE, lag,
                             c_v2i, lead=SETTLE_LEAD, rho=p["kv_fast_ratio"][0],
                             tau_slow=p["slow_tau_s"][0])
    settle_job = ld.NgspiceJob(deck, folder, "settle")
    if not TRANSISTOR_RUNS:
        # At the charge tolerance that resolves the pump, the pre-runs and the transistor runs
        # take the bench to 16 to 20+ minutes a corner, past 60 % of its time-out: they run
        # outside the sign-off run (make loop), and their rows are listed in signoff/pending.
        settle_figures(folder, vdd, corner, settle_job, t3)
        print(f"[transistor runs, {corner}] not run here: pre-runs and transistor runs take the "
              "bench over 60 % of its time-out at chgtol 3e-17 (make loop runs them, with "
              "AVEQUAD_LOOP_TRANSISTOR_RUNS=1); lock_tr_ps, tr_drift_ps, spur_dbc, dj_pp_ps, "
              "power_mw, count_errors, sign_errors and model_error_pct are not given",
              flush=True)
        print(f"[loop bench, {corner}] {stage(t0, c0)} in all")
        return

    # Correct the preset from I's frequency in the pre-runs
    t1, c1_cpu = time.time(), cpu_minutes()
    vset, tried = v0, []
    for attempt in range(1, PRESET_TRIES + 1):
        ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, T_PRERUN, cp_en_at=0.0,
                                  quad_en_at=ld.T_IDLE, track=True, name="prerun",
                                  steps_per_cycle=TR_STEPS, snapshot_at=T_SNAP_PRE,
                                  lock_at=T_LOCK),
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
    t_lock, lock_after_fb = ld.lock_edge(folder, meas, vdd, T_LOCK, T_SNAP_PRE)
    div_delay = ld.divider_delay(folder, meas, vdd, 10e-9)
    print(f"[pre-runs, {corner}] lock low from the operating point (slow line bypassed, pump on "
          f"its acquisition fingers), rising at {t_lock*1e9:.3f} ns, {lock_after_fb*1e12:.0f} ps "
          f"after the fb edge that the reference follows; divider delay {div_delay*1e12:.0f} ps "
          f"(the settling run takes "
          f"{p['div_delay_s'][0]*1e12:.0f} ps, from the ring at the lock point); "
          f"{stage(t1, c1_cpu)}",
          flush=True)

    # The settling run's figures
    st = settle_figures(folder, vdd, corner, settle_job, t3)

    # The model's step from the preset, for the record's length: its peak cycle plus PAST_PEAK
    estimate = ld.step_difference(*(model_step(params, code, vset, lead, 3 * M_STEP_MAX, 0.0)
                                    for lead in (STEP_LEAD, 0.0)), 0)
    m_step = meas.step_peak_cycle(estimate) + 1 + PAST_PEAK
    if m_step > M_STEP_MAX:
        raise RuntimeError(f"the model's step peaks at cycle {m_step - 1 - PAST_PEAK}, past the "
                           f"longest record of {M_STEP_MAX} cycles")
    print(f"[model, {corner}] the step from the preset peaks at cycle {m_step - 1 - PAST_PEAK} "
          f"({meas.step_peak(estimate)*1e12:.1f} ps): {m_step} cycles recorded after the step",
          flush=True)

    # The locked stretch on transistors, continued from the last pre-run's snapshot: the
    # reference turns periodic at t_ref and the run stops two nanoseconds before the step
    t2, c2_cpu = time.time(), cpu_minutes()
    t_ref, _ = ld.place_reference(folder, meas, vdd, st["offset_s"], T_PLACE)
    t_stop = t_ref + (K_LOCK + m_step - 1) * ld.T_REF + 3e-9
    t_cut = t_ref + K_LOCK * ld.T_REF - T_BEFORE_STEP
    _, t_pre = ld.read_snapshot(os.path.join(folder, "prerun.ic"))
    common = dict(cp_en_at=0.0, quad_en_at=ld.T_IDLE, track=True, steps_per_cycle=TR_STEPS,
                  lock_at=T_LOCK)
    ld.run_ngspice(ld.tr_deck(top, vdd, code, vset, t_cut, t_ref, name="tr_locked",
                              restart=(os.path.join(folder, "prerun.ic"), t_pre),
                              snapshot_at=t_cut - 0.2e-9, **common), folder, "tr_locked")
    _, t_mid = ld.read_snapshot(os.path.join(folder, "tr_locked.ic"))
    t_mid += t_pre

    # Transistor runs from the same state, with and without the phase step, side by side
    jobs = []
    for name, step in (("tr_stepped", (K_LOCK, STEP_LEAD)), ("tr_unstepped", None)):
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        deck = ld.tr_deck(in_folder(top, folder), vdd, code, vset, t_stop, t_ref, step=step,
                          name=name + "_after",
                          restart=(os.path.join(folder, "tr_locked.ic"), t_mid), **common)
        jobs.append((deck, run_folder, name + "_after"))
    ld.run_ngspice_together(jobs)
    # the locked stretch and the two runs after it: CPU time and simulated time of the whole top
    tr_cpu_s = 60 * (cpu_minutes() - c2_cpu)
    tr_span_s = (t_mid - t_pre) + len(jobs) * (t_stop - t_mid)
    for _, run_folder, name in jobs:
        ld.join_runs(meas, [(os.path.join(folder, "prerun.txt"), 0.0),
                            (os.path.join(folder, "tr_locked.txt"), t_pre),
                            (os.path.join(run_folder, name + ".txt"), t_mid)],
                     os.path.join(run_folder, name.replace("_after", "") + ".txt"))
    jobs = [(deck, run_folder, name.replace("_after", "")) for deck, run_folder, name in jobs]
    print(f"[transistor runs, {corner}] the last pre-run's snapshot at {t_pre*1e9:.3f} ns, the "
          f"locked stretch's at {t_mid*1e9:.3f} ns: each run is the pre-run to the first, the "
          "locked stretch to the second and its own run after it", flush=True)
    caps = (c1, c2 + c_v2i)
    runs = {name: ld.tr_figures(run_folder, meas, vdd, t_ref, K_LOCK, m_step, caps, name=name)
            for _, run_folder, name in jobs}
    tr, unstepped = runs["tr_stepped"], runs["tr_unstepped"]
    ld.check_reference_step(tr["ref_edges"], unstepped["ref_edges"], K_LOCK, STEP_LEAD)
    step = ld.step_difference(tr["errs"], unstepped["errs"], K_LOCK)
    threshold = SETTLE_BAND * STEP_LEAD
    for name, run in runs.items():
        print(f"[transistor run {name}, {corner}, schematic blocks, extracted ring] reference "
              f"periodic from {t_ref*1e9:.2f} ns, I at {run['f_i_start_mhz']:.3f} MHz before it: "
              "edge errors (fb - ref) "
              + " ".join(f"{e*1e12:.0f}" for e in run["errs"][:K_LOCK]) + " ps, then "
              + " ".join(f"{e*1e12:.0f}" for e in run["errs"][K_LOCK:]) + " ps; pump charge "
              + " ".join(f"{q*1e15:.1f}" for q in run["charges"]) + " fC; counts "
              + " ".join(str(c) for c in run["counts"]), flush=True)
    print(f"[transistor runs, {corner}] locked stretch of tr_unstepped: I at "
          f"{unstepped['f_i']/1e6:.3f} MHz ({(unstepped['f_i']/F_TARGET - 1)*100:+.3f} %), offset "
          f"{unstepped['lock_offset']*1e12:+.1f} ps; over the whole record of tr_unstepped "
          f"drift {unstepped['drift_all']*1e12:+.2f} ps and largest edge error "
          f"{unstepped['largest_err']*1e12:.1f} ps; at the step "
          f"vctrl {unstepped['vctrl_step']:.5f} V, I {(unstepped['f_i_step']/F_TARGET - 1)*100:+.4f} % off; "
          f"step response (tr_stepped less tr_unstepped) "
          + " ".join(f"{e*1e12:.1f}" for e in step)
          + f" ps; sign checked on {tr['sign_checked']} cycles of tr_stepped; two runs at once, "
          f"{stage(t2, c2_cpu)}", flush=True)

    # Judge the locked stretch
    if tr["sign_checked"] == 0:
        raise RuntimeError("tr_stepped: no cycle with an edge error to check the sign on")
    print(f"power_mw = {unstepped['power_mw']:.4g}")
    print(f"count_errors = {tr['count_errors'] + unstepped['count_errors']}")
    print(f"sign_errors = {tr['sign_errors']}")
    print(f"tr_drift_ps = {abs(unstepped['drift_all'])*1e12:.4g}")
    try:
        ld.check_frequency(unstepped["f_i"], F_TARGET, F_TOL, "tr_unstepped, locked stretch")
        ld.check_drift(unstepped["errs"], TR_DRIFT_MAX)
    except RuntimeError as exc:
        # A run that is not locked gives no lock error, spur, jitter or step response: those
        # rows stay unmeasured (and so fail) rather than take the figures of a moving clock.
        print(f"[transistor runs, {corner}] not locked: {exc}; lock_tr_ps, spur_dbc, dj_pp_ps "
              "and model_error_pct are not given", flush=True)
        print(f"[loop bench, {corner}] {stage(t0, c0)} in all")
        return
    print(f"lock_tr_ps = {unstepped['largest_err']*1e12:.4g}")

    # Measure the locked stretch
    spur = meas.spur_dbc(unstepped["i_edges"], ld.F_REF, F_TARGET, tol=F_TOL)
    dj_pp = meas.pk_pk(meas.tie(unstepped["i_edges"]))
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
    print(f"[step response, {corner}] first error {step[0]*1e12:.1f} ps, peak {peak*1e12:.1f} ps "
          f"after the first zero crossing, first within {threshold*1e12:.0f} ps after "
          f"{settle:.2f} reference cycles", flush=True)

    # Model from the transistor runs' state at the step, with and without it
    if not os.access(MODEL_BINARY, os.X_OK):
        raise RuntimeError(f"no {MODEL_BINARY} (make model): model_error_pct can't be given")
    c4 = cpu_minutes()
    offset = unstepped["f_i_step"] / F_TARGET - 1
    cycles = 3 * m_step
    model_runs = {lead: model_step(params, code, unstepped["vctrl_step"], lead, cycles, offset)
                  for lead in (STEP_LEAD, 0.0)}
    model_stepped, model_unstepped = model_runs[STEP_LEAD], model_runs[0.0]
    model_errs = ld.step_difference(model_stepped, model_unstepped, 0)
    model_cpu_s, model_span_s = 60 * (cpu_minutes() - c4) / 2, cycles * ld.T_REF
    print(f"[model, {corner}] run time {model_cpu_s*1e3:.1f} CPU-ms for {model_span_s*1e9:.0f} ns "
          f"against the transistor runs' {tr_cpu_s:.0f} CPU-s for {tr_span_s*1e9:.0f} ns: "
          f"{(tr_cpu_s / tr_span_s) / max(model_cpu_s / model_span_s, 1e-9):.0f} times faster "
          "a simulated second", flush=True)
    print(f"[model, {corner}] band {code}, vctrl {unstepped['vctrl_step']:.5f} V, the ring "
          f"{offset*100:+.4f} % off: edge errors with the step "
          + " ".join(f"{e*1e12:.1f}" for e in model_stepped) + " ps, without it "
          + " ".join(f"{e*1e12:.1f}" for e in model_unstepped) + " ps, step response "
          + " ".join(f"{e*1e12:.1f}" for e in model_errs) + " ps", flush=True)
    peak_x = meas.step_peak(model_errs)
    settle_x = meas.settling_cycles(model_errs, threshold)
    peak_cycle = meas.step_peak_cycle(model_errs)
    error = meas.step_model_error_pct(step, model_errs, threshold)
    print(f"[model, {corner}] first error {model_errs[0]*1e12:.1f} ps, peak {peak_x*1e12:.1f} ps "
          f"at cycle {peak_cycle}, first within {threshold*1e12:.0f} ps after {settle_x:.2f} "
          "reference cycles", flush=True)

    # The tail's charge a cycle: the pump's, stepped less unstepped, against Icp times the
    # model's step error (its pump is linear), from the first zero crossing to the record's end
    tail = ld.tail_cycles(step)
    q_tr = np.asarray(tr["charges"][K_LOCK:]) - np.asarray(unstepped["charges"][K_LOCK:])
    q_model = icp * np.asarray(model_errs[:len(step)])
    print(f"[step response, {corner}] transistor peak {peak*1e12:.1f} ps, tail charge "
          f"{np.mean(q_tr[tail])*1e15:+.2f} fC a cycle over cycles {tail.start} to "
          f"{tail.stop - 1}; model peak {peak_x*1e12:.1f} ps, tail charge "
          f"{np.mean(q_model[tail])*1e15:+.2f} fC a cycle", flush=True)
    if peak_cycle + PAST_PEAK >= len(step):
        # the record must run past the model's peak to see the tail
        print(f"[model, {corner}] its peak at cycle {peak_cycle} lies within {PAST_PEAK} cycles "
              f"of the record's end ({len(step)} cycles): model_error_pct is not given",
              flush=True)
        print(f"[loop bench, {corner}] {stage(t0, c0)} in all")
        return
    print(f"model_error_pct = {error:.4g}")
    print(f"[loop bench, {corner}] {stage(t0, c0)} in all")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # a check that can't run fails
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
