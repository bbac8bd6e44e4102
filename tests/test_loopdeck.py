"""Short tests of the loop bench's own measurement steps (benches/loopdeck.py)."""
import math
import os
import sys
import time

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import meas  # noqa: E402
import loopdeck as ld  # noqa: E402


def test_invert_curve_known_answer():
    vs = [0.4, 0.65, 0.9, 1.15, 1.4]
    fs = [600e6, 700e6, 800e6, 850e6, 860e6]
    assert ld.invert_curve(vs, fs, 750e6) == pytest.approx(0.775)
    assert ld.invert_curve(vs, fs, 825e6) == pytest.approx(1.025)


def test_invert_curve_outside_raises():
    with pytest.raises(RuntimeError):
        ld.invert_curve([0.4, 1.4], [600e6, 700e6], 800e6)


def test_steps_hold_and_switch():
    s = ld._steps([0.4, 0.9], 10e-9)
    assert s == "pwl(0 0.4 1e-08 0.4 1.005e-08 0.9)"


def _rises(line):
    """Start times of the rising edges of a PWL reference line."""
    values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
    pts = list(zip(values[::2], values[1::2]))
    return [a[0] for a, b in zip(pts, pts[1:]) if a[1] == 0 and b[1] > 0]


def test_reference_clearing_pulse_before_first_edge():
    lines = ld.reference(1.8, 30e-9, 60e-9)
    assert "2.5e-08" in lines[0]
    assert _rises(lines[1]) == pytest.approx([30e-9, 40e-9, 50e-9, 60e-9])


def test_reference_phase_step_moves_later_edges_earlier():
    print("reference: a 100 ps step from the third edge on")
    rises = _rises(ld.reference(1.8, 30e-9, 70e-9, step=(2, 100e-12))[1])
    assert rises == pytest.approx([30e-9, 40e-9, 49.9e-9, 59.9e-9, 69.9e-9], abs=1e-15)
    # each edge keeps its 4.9 ns high time after its 100 ps rise
    line = ld.reference(1.8, 30e-9, 40e-9, step=(1, 100e-12))[1]
    assert "3.5e-08 1.8" in line and "4.49e-08 1.8" in line


def test_reference_needs_stop_with_start():
    with pytest.raises(ValueError):
        ld.reference(1.8, 30e-9)



def test_prerun_deck_has_the_transistor_runs_elements():
    # a pre-run differs from the transistor run only in its sources' timing, never in an element,
    # so both reach the same operating point (the divider's count state included)
    pre = ld.top_bench(1.8, 5)
    run = ld.top_bench(1.8, 5, t_ref=30e-9, cp_en_at=28e-9, t_stop=100e-9, step=(3, 1e-10))
    assert [ln.split()[:3] for ln in pre] == [ln.split()[:3] for ln in run]
    # the tracking form: the pump on from the operating point in both
    pre = ld.top_bench(1.8, 5, cp_en_at=0.0, quad_en_at=3e-9, track=True)
    run = ld.top_bench(1.8, 5, t_ref=30e-9, cp_en_at=0.0, quad_en_at=3e-9, t_stop=100e-9,
                       step=(3, 1e-10), track=True)
    assert [ln.split()[:3] for ln in pre] == [ln.split()[:3] for ln in run]
    assert "vcp_en cp_en 0 1.8" in pre and "vcp_en cp_en 0 1.8" in run
    idle = ld.reference(1.8, None)
    assert len(idle) == 3 and f"{ld.T_IDLE:.6g}" in idle[1]
    assert pre != run


def _fb_file(tmp_path, edges, t_end=40e-9):
    t = np.linspace(0, t_end, 40001)
    v = np.zeros_like(t)
    for e in edges:                       # 2 ns high pulses rising at each edge
        v[(t >= e) & (t < e + 2e-9)] = 1.8
    p = tmp_path / "prerun.txt"
    with open(p, "w") as f:
        f.write(" time v(fb)\n")
        for a, b in zip(t, v):
            f.write(f" {a:.9e} {b:.6e}\n")
    return tmp_path


def test_place_reference_leads_first_edge_after(tmp_path):
    folder = _fb_file(tmp_path, [5e-9, 15e-9, 25e-9, 35e-9])
    t_ref, cp_on = ld.place_reference(str(folder), meas, 1.8, 50e-12, 24e-9)
    # the reference edge's mid-point, half its 100 ps rise after its start, leads by 50 ps
    assert t_ref == pytest.approx(25e-9 - 50e-12 - 50e-12, abs=2e-12)
    assert cp_on == pytest.approx(t_ref - 2e-9)


def test_place_reference_needs_two_edges_before_clearing_pulse(tmp_path):
    folder = _fb_file(tmp_path, [15e-9, 25e-9])
    with pytest.raises(RuntimeError):
        ld.place_reference(str(folder), meas, 1.8, 50e-12, 16e-9)


def test_place_reference_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ld.place_reference(str(tmp_path), meas, 1.8, 50e-12, 24e-9)


def test_correct_preset_linear_curve_one_step():
    vs = [0.4, 0.9, 1.4]
    fs = [600e6, 800e6, 1000e6]            # 400 MHz/V
    # the top runs 8 MHz fast at 0.9 V with the sweep's gain: 20 mV lower
    assert ld.correct_preset([(0.9, 808e6)], vs, fs, 800e6) == pytest.approx(0.88)


def test_correct_preset_secant_known_answer():
    vs = [0.4, 0.9, 1.4]
    fs = [600e6, 800e6, 1000e6]
    tried = [(0.9, 808e6), (0.88, 803e6)]   # 250 MHz/V measured, not the sweep's 400
    assert ld.correct_preset(tried, vs, fs, 800e6) == pytest.approx(0.868)


def test_correct_preset_quadratic_exact():
    vs = [0.4, 0.9, 1.4]
    fs = [600e6, 800e6, 1000e6]

    def v_of(f):                          # vctrl a quadratic in frequency, near 400 MHz/V
        x = f / 1e6 - 800
        return 0.85 + 0.0025 * x + 2e-5 * x * x

    tried = [(v_of(f), f) for f in (814e6, 807e6, 799e6)]
    assert ld.correct_preset(tried, vs, fs, 800e6) == pytest.approx(0.85, abs=1e-9)


def test_correct_preset_secant_far_off_the_curve_takes_the_curve():
    vs = [0.4, 0.9, 1.4]
    fs = [600e6, 800e6, 1000e6]
    # 0.88 mV moved I by 0.09 MHz, a quarter of the curve's gain: the curve's slope is taken
    tried = [(0.80061, 799.647e6), (0.80149, 799.733e6)]
    assert ld.correct_preset(tried, vs, fs, 800e6) == pytest.approx(0.80149 + 0.267e6 / 400e6)
    # and a falling pair as well
    tried = [(0.80061, 799.747e6), (0.80149, 799.733e6)]
    assert ld.correct_preset(tried, vs, fs, 800e6) == pytest.approx(0.80149 + 0.267e6 / 400e6)


def test_correct_preset_outside_window_or_flat_fails():
    with pytest.raises(RuntimeError):
        ld.correct_preset([(0.9, 900e6)], [0.4, 0.9, 1.4], [600e6, 800e6, 1000e6], 600e6 - 1e8)
    with pytest.raises(RuntimeError):
        ld.correct_preset([(0.9, 810e6)], [0.4, 0.9, 1.4], [800e6, 800e6, 800e6], 800e6)


def test_check_frequency_offset_fails():
    assert ld.check_frequency(800.2e6, 800e6, 5e-4, "x") == pytest.approx(0.025)
    with pytest.raises(RuntimeError):
        ld.check_frequency(800.8e6, 800e6, 5e-4, "x")      # +0.1 %
    with pytest.raises(RuntimeError):
        ld.check_frequency(799.2e6, 800e6, 5e-4, "x")      # -0.1 %, the sign does not matter
    with pytest.raises(RuntimeError):
        ld.check_frequency(float("nan"), 800e6, 5e-4, "x")


def _start_file(tmp_path, f_i, gate, t_end=30e-9):
    t = np.linspace(0, t_end, 60001)
    clk = np.where(np.sin(2 * np.pi * f_i * t) > 0, 1.8, 0.0)
    n1 = np.full_like(t, gate)
    with open(tmp_path / "prerun.txt", "w") as f:
        f.write(f" time v(clk_i) {ld.BIAS_GATE}\n")
        for a, b, c in zip(t, clk, n1):
            f.write(f" {a:.9e} {b:.6e} {c:.6e}\n")
    return str(tmp_path)


def test_start_state_known_answer(tmp_path):
    folder = _start_file(tmp_path, 804e6, 0.66)
    f_i, gate = ld.start_state(folder, meas, 1.8, 25e-9, 0.3)
    assert f_i == pytest.approx(804e6, rel=2e-4)
    assert gate == pytest.approx(0.66)


def test_start_state_unstarted_bias_fails(tmp_path):
    folder = _start_file(tmp_path, 800e6, 0.04)
    with pytest.raises(RuntimeError, match="bias"):
        ld.start_state(folder, meas, 1.8, 25e-9, 0.3)


def test_start_state_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ld.start_state(str(tmp_path), meas, 1.8, 25e-9, 0.3)


def test_tr_deck_holds_taps_kicked_through_operating_point():
    deck = ld.tr_deck([], 1.71, 5, 0.9, 30e-9)
    ic = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
    for tap in ("o0", "o45", "o90", "o135"):
        assert f"v(xt.{tap}p)=0.0" in ic and f"v(xt.{tap}n)=1.71" in ic
    assert "v(vctrl)=0.90000" in ic


def test_sweep_deck_ring_supply_ramped_after_operating_point():
    deck = ld.sweep_deck([], 1.71, [(5, 0.9), (6, 0.9)])
    lines = deck.splitlines()
    ring = next(line for line in lines if line.startswith("xring "))
    assert ring.split()[1] == "vddr"
    supply = next(line for line in lines if line.startswith("vddr "))
    assert supply.startswith("vddr vddr 0 pwl(0 0 ")          # 0 V at the operating point
    en = next(line for line in lines if line.startswith("vring_en "))
    assert float(en.split()[5]) > ld.RING_UP[1]               # kick held until powered
    # the second point starts one window after SWEEP_START
    vctl = next(line for line in lines if line.startswith("vctl "))
    assert f"{ld.SWEEP_START + 12e-9:.6g}" in vctl


def _fake_ngspice(tmp_path, monkeypatch, body):
    """Put a stand-in ngspice that runs body (sh) first on PATH."""
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")


def test_run_ngspice_stops_pseudo_transient(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Transient op started'\nsleep 30\n")
    with pytest.raises(RuntimeError, match="pseudo-transient"):
        ld.run_ngspice("* deck\n.end\n", str(tmp_path), "op")


def test_run_ngspice_error_line_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector'\n")
    with pytest.raises(RuntimeError, match="Error:"):
        ld.run_ngspice("* deck\n.end\n", str(tmp_path), "run")


def test_choose_band_slowest_reaching_target():
    # codes 5 and 6 straddle 800 MHz: 6 is nearer but does not reach it, so 5 is chosen
    table = {0: 1100e6, 5: 826e6, 6: 776e6, 10: 600e6}
    assert ld.choose_band(table, 800e6) == 5
    # the order of the table does not matter
    assert ld.choose_band(dict(reversed(list(table.items()))), 800e6) == 5
    # exactly at the target counts as reaching it
    assert ld.choose_band({4: 800e6, 5: 799e6}, 800e6) == 4


def test_choose_band_ends_and_empty():
    # nothing reaches the target: code 0, the fastest
    assert ld.choose_band({0: 700e6, 8: 500e6}, 800e6) == 0
    # everything reaches it: the slowest code timed
    assert ld.choose_band({0: 1500e6, 15: 900e6}, 800e6) == 15
    with pytest.raises(ValueError):
        ld.choose_band({}, 800e6)


def test_pump_charge_known_answer():
    t = np.linspace(0, 20e-9, 20001)
    # 20 mV up on vctrl at 10.1 ns, 0.4 uV on vc1: 12.6 fC + 10 fC
    vctrl = 0.75 + 0.02 * (t > 10.1e-9)
    vc1 = 0.75 + 0.4e-6 * (t > 10.5e-9)
    q = ld.pump_charge(t, vctrl, vc1, 10e-9, 50e-12, 25e-12, 0.63e-12)
    assert q == pytest.approx(12.6e-15 + 10e-15, rel=1e-6)
    # outside the run: fails
    with pytest.raises(RuntimeError):
        ld.pump_charge(t, vctrl, vc1, 19.5e-9, 50e-12, 25e-12, 0.63e-12)


def test_sign_check_counts_wrong_signs_and_skips_small_errors():
    errs = [50e-12, -40e-12, 10e-12, 30e-12, -25e-12]
    charges = [5e-15, -4e-15, -1e-15, -3e-15, 2e-15]   # the last two wrong; 10 ps not judged
    assert ld.sign_check(errs, charges) == (2, 4)
    assert ld.sign_check(errs[::-1], charges[::-1]) == (2, 4)
    assert ld.sign_check(errs, [-q for q in charges]) == (2, 4)
    assert ld.sign_check([e * 10 for e in errs], charges) == (3, 5)   # 100 ps now judged
    with pytest.raises(ValueError):
        ld.sign_check(errs, charges[:-1])
    with pytest.raises(ValueError):
        ld.sign_check(errs, charges[:-1] + [float("nan")])


def test_drift_known_answer_and_sign():
    assert ld.drift([0, 2e-12, 4e-12, 6e-12]) == pytest.approx(6e-12)
    assert ld.drift([6e-12, 4e-12, 2e-12, 0]) == pytest.approx(-6e-12)
    assert ld.drift([5e-12, -5e-12, 5e-12, -5e-12, 5e-12]) == pytest.approx(0, abs=1e-18)
    with pytest.raises(ValueError):
        ld.drift([1e-12, 2e-12])
    with pytest.raises(ValueError):
        ld.drift([1e-12, float("nan"), 2e-12])


def test_divider_delay_known_answer(tmp_path):
    t = np.linspace(0, 40e-9, 80001)
    o45 = np.sin(2 * np.pi * 800e6 * t)               # rises at k * 1.25 ns
    fb = np.zeros_like(t)
    for k in range(1, 4):                              # fb 400 ps after every eighth rise
        e = k * 10e-9 + 0.4e-9
        fb[(t >= e) & (t < e + 2e-9)] = 1.8
    with open(tmp_path / "prerun.txt", "w") as f:
        f.write(" time v(fb) v(xt.o45p) v(xt.o45n)\n")
        for a, b, c in zip(t, fb, o45):
            f.write(f" {a:.9e} {b:.6e} {c / 2:.6e} {-c / 2:.6e}\n")
    assert ld.divider_delay(str(tmp_path), meas, 1.8, 5e-9) == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(ValueError):
        ld.divider_delay(str(tmp_path / "missing"), meas, 1.8, 5e-9)


def test_parse_model_errors():
    text = "params read\nedge_errors_s 1e-10 8e-11 -2e-11\n"
    assert ld.parse_model_errors(text, 3) == pytest.approx([1e-10, 8e-11, -2e-11])
    for bad in ("", "edge_errors_s 1e-10 x 2e-11\n", "edge_errors_s 1e-10\n",
                "edge_errors_s 1 2 3\nedge_errors_s 1 2 3\n", "edge_errors_s 1 nan 3\n"):
        with pytest.raises(ValueError):
            ld.parse_model_errors(bad, 3)


def test_read_params_known_and_garbled(tmp_path):
    p = tmp_path / "params.txt"
    p.write_text("# title\ncorner tt\nvctrl_points 0.4 0.9 1.4\nlag_s 5.5e-09\nc1_f 2.5e-11\n")
    got = ld.read_params(p, ("vctrl_points", "lag_s"))
    assert got == {"vctrl_points": [0.4, 0.9, 1.4], "lag_s": [5.5e-9]}
    with pytest.raises(ValueError, match="no c2_f"):
        ld.read_params(p, ("lag_s", "c2_f"))
    p.write_text("lag_s 5.5e-09\nlag_s 6e-09\n")
    with pytest.raises(ValueError, match="twice"):
        ld.read_params(p, ("lag_s",))
    p.write_text("lag_s five\n")
    with pytest.raises(ValueError):
        ld.read_params(p, ("lag_s",))
    p.write_text("lag_s nan\n")
    with pytest.raises(ValueError):
        ld.read_params(p, ("lag_s",))
    with pytest.raises(OSError):
        ld.read_params(tmp_path / "missing.txt", ("lag_s",))


def test_tracking_reference_follows_fb_until_the_switch():
    print("reference: tracking fb until 3 ns before the first periodic edge")
    lines = ld.reference(1.8, 30e-9, 50e-9, track=True)
    assert len(lines) == 3 and not any(ln.startswith("vrefc") for ln in lines)
    assert "bref refs 0 v = 'time < 2.7e-08 ? v(fb) : v(refp)'" in lines
    assert _rises(lines[0]) == pytest.approx([30e-9, 40e-9, 50e-9])
    idle = ld.reference(1.8, None, track=True)
    assert f"time < {ld.T_IDLE - ld.T_SWITCH:.7g}" in idle[1]


def _track_file(tmp_path, up0=0.0, fb_edges=(7.5e-9, 17.5e-9, 27.5e-9)):
    t = np.linspace(0, 34e-9, 34001)
    fb = np.zeros_like(t)
    for e in fb_edges:                    # 1.3 ns high pulses
        fb[(t >= e) & (t < e + 1.3e-9)] = 1.8
    up = np.where(t < 0.1e-9, up0, 0.0)
    with open(tmp_path / "prerun.txt", "w") as f:
        f.write(" time v(fb) v(xt.up) v(xt.dn)\n")
        for a, b, c in zip(t, fb, up):
            f.write(f" {a:.9e} {b:.6e} {c:.6e} 0\n")
    return str(tmp_path)


def test_check_tracking_passes_and_fails(tmp_path):
    ld.check_tracking(_track_file(tmp_path), meas, 1.8, 27.4e-9)
    with pytest.raises(RuntimeError, match="operating point"):
        ld.check_tracking(_track_file(tmp_path, up0=1.8), meas, 1.8, 27.4e-9)
    with pytest.raises(RuntimeError, match="not low"):
        ld.check_tracking(_track_file(tmp_path), meas, 1.8, 21.0e-9)   # switch at 18 ns: high
    with pytest.raises(ValueError):
        ld.check_tracking(str(tmp_path / "missing"), meas, 1.8, 27.4e-9)


def test_check_drift_limit_both_signs():
    assert ld.check_drift([0, 5e-12, 10e-12, 15e-12], 20e-12) == pytest.approx(15e-12)
    with pytest.raises(RuntimeError, match="drift"):
        ld.check_drift([0, 10e-12, 20e-12, 30e-12], 20e-12)
    with pytest.raises(RuntimeError, match="drift"):
        ld.check_drift([30e-12, 20e-12, 10e-12, 0], 20e-12)


def test_tracking_deck_holds_the_pfd_reset_through_operating_point():
    deck = ld.tr_deck([], 1.8, 5, 0.9, 60e-9, cp_en_at=0.0, quad_en_at=ld.T_IDLE, track=True)
    assert ".ic v(xt.xpfd.rstb)=0" in deck.splitlines()
    assert "vcp_en cp_en 0 1.8" in deck.splitlines()
    assert ".ic v(xt.xpfd.rstb)=0" not in ld.tr_deck([], 1.8, 5, 0.9, 60e-9).splitlines()


def _second_order(lead, cycles, zeta=0.6, omega=0.5):
    """Edge errors a reference cycle after a phase step of `lead` for an underdamped loop."""
    k = np.arange(cycles, dtype=float)
    wd = omega * math.sqrt(1 - zeta * zeta)
    return lead * np.exp(-zeta * omega * k) * (np.cos(wd * k) - zeta * omega / wd * np.sin(wd * k))


def _pull_in(cycles, offset=-6e-12):
    """A locked stretch still pulling in: a slow exponential from `offset` plus a ramp."""
    k = np.arange(cycles, dtype=float)
    return offset + 17e-12 * (1 - np.exp(-k / 9.0)) + 0.4e-12 * k


def test_step_difference_returns_the_response_on_a_drifting_baseline():
    print("step difference: second-order response on a pull-in baseline")
    k_lock, cycles = 6, 28
    base = _pull_in(cycles)
    response = _second_order(100e-12, cycles - k_lock)
    stepped = base.copy()
    stepped[k_lock:] += response
    got = ld.step_difference(stepped, base, k_lock)
    assert got == pytest.approx(response, abs=1e-16)
    assert got[0] == pytest.approx(100e-12, abs=1e-16)
    # the locked mean as the reference leaves the pull-in on the answer
    old = stepped[k_lock:] - base[:k_lock].mean()
    assert np.max(np.abs(old - response)) > 10e-12


def test_step_difference_cancels_a_ramp_in_both_runs():
    print("step difference: a ramp present in both runs")
    ramp = 3e-12 * np.arange(20, dtype=float) - 20e-12
    assert ld.step_difference(ramp, ramp, 4) == pytest.approx(np.zeros(16), abs=1e-18)
    stepped = ramp + np.r_[np.zeros(4), np.full(16, 50e-12)]
    assert ld.step_difference(stepped, ramp, 4) == pytest.approx(np.full(16, 50e-12), abs=1e-18)
    # swapped runs give the response's sign reversed
    assert ld.step_difference(ramp, stepped, 4) == pytest.approx(np.full(16, -50e-12), abs=1e-18)


def test_step_difference_model_form_without_a_locked_stretch():
    drift = -1.5e-12 * np.arange(10, dtype=float)
    response = _second_order(100e-12, 10)
    assert ld.step_difference(drift + response, drift, 0) == pytest.approx(response, abs=1e-16)


def test_step_difference_mismatched_or_missing_runs_fail():
    print("step difference: missing and mismatched runs")
    base = _pull_in(28)
    stepped = base.copy()
    stepped[6:] += 100e-12
    with pytest.raises(ValueError, match="cycles"):
        ld.step_difference(stepped[:-1], base, 6)        # one cycle short
    moved = stepped.copy()
    moved[2] += 1e-12                                      # an edge 1 ps off before the step
    with pytest.raises(ValueError, match="before the step"):
        ld.step_difference(moved, base, 6)
    with pytest.raises(ValueError, match="no run"):
        ld.step_difference(None, base, 6)
    with pytest.raises(ValueError):
        ld.step_difference([], base, 6)
    nan = base.copy()
    nan[10] = float("nan")
    with pytest.raises(ValueError):
        ld.step_difference(stepped, nan, 6)
    with pytest.raises(ValueError, match="outside"):
        ld.step_difference(stepped, base, 28)


def test_check_reference_step_known_and_wrong():
    ref = 30e-9 + 10e-9 * np.arange(12)
    stepped = ref - np.r_[np.zeros(5), np.full(7, 100e-12)]
    ld.check_reference_step(stepped, ref, 5, 100e-12)
    with pytest.raises(ValueError, match="the step moves them"):
        ld.check_reference_step(stepped, ref, 5, 50e-12)   # half the step
    with pytest.raises(ValueError, match="the step moves them"):
        ld.check_reference_step(ref + (ref - stepped), ref, 5, 100e-12)   # the wrong way
    early = stepped.copy()
    early[1] -= 1e-12
    with pytest.raises(ValueError, match="before the step"):
        ld.check_reference_step(early, ref, 5, 100e-12)
    with pytest.raises(ValueError, match="cycles"):
        ld.check_reference_step(stepped[:-2], ref, 5, 100e-12)


def test_run_ngspice_together_runs_at_once_and_fails_on_one(tmp_path, monkeypatch):
    print("two ngspice runs at once")
    _fake_ngspice(tmp_path, monkeypatch, "sleep 1\necho done\n")
    jobs = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        jobs.append(("* deck\n.end\n", str(folder), name))
    start = time.time()
    outs = ld.run_ngspice_together(jobs)
    assert time.time() - start < 1.8
    assert outs == ["done\n", "done\n"]
    assert (tmp_path / "second" / "second.log").read_text() == "done\n"
    _fake_ngspice(tmp_path / "second", monkeypatch,
                  "case \"$2\" in *second*) echo 'Error: singular matrix';; *) echo done;; esac\n")
    with pytest.raises(RuntimeError, match="second"):
        ld.run_ngspice_together(jobs)


SNAPSHOT = """* Intermediate Transient Solution
* Circuit: * avequad on transistors
* Recorded at simulation time: 4.50021e-08
.ic v(vdd) = 1.8
.ic v(xt.vctrl) = 0.77366
.ic v(ref) = 0
.ic v(refs) = 0.0123
"""


def test_read_snapshot_time_and_nodes(tmp_path):
    path = tmp_path / "run.ic"
    path.write_text(SNAPSHOT)
    nodes, t = ld.read_snapshot(str(path))
    assert t == pytest.approx(45.0021e-9)
    assert nodes == {"vdd": 1.8, "xt.vctrl": 0.77366, "ref": 0.0, "refs": 0.0123}


@pytest.mark.parametrize("text", ["", SNAPSHOT.replace("* Recorded at simulation time: 4.50021e-08\n", ""),
                                  SNAPSHOT + ".ic v(x) = one\n", SNAPSHOT + "v(y) 2\n"])
def test_read_snapshot_garbled_fails(tmp_path, text):
    path = tmp_path / "run.ic"
    path.write_text(text)
    with pytest.raises(ValueError):
        ld.read_snapshot(str(path))


def test_snapshot_lines_leave_out_driven_nodes(tmp_path):
    path = tmp_path / "run.ic"
    path.write_text(SNAPSHOT)
    bench = ["vdd vdd 0 1.8", "bref refs 0 v = 'v(fb)'", "rref refs ref 100"]
    lines = ld.snapshot_lines(str(path), bench)
    assert lines == [".ic v(xt.vctrl)=0.77366", ".ic v(ref)=0"]


def _wave(path, t, v):
    with open(path, "w") as f:
        f.write("time v(a)\n")
        for x, y in zip(t, v):
            f.write(f"{x:.6e} {y:.6e}\n")


def test_join_runs_keeps_each_piece_up_to_the_next(tmp_path):
    _wave(tmp_path / "a.txt", [0, 1e-9, 2e-9, 3e-9], [0, 1, 2, 3])
    _wave(tmp_path / "b.txt", [0, 1e-9, 2e-9], [10, 11, 12])        # from 2.5 ns
    _wave(tmp_path / "c.txt", [0, 1e-9], [20, 21])                  # from 3.2 ns
    out = tmp_path / "j.txt"
    ld.join_runs(meas, [(str(tmp_path / "a.txt"), 0.0), (str(tmp_path / "b.txt"), 2.5e-9),
                        (str(tmp_path / "c.txt"), 3.2e-9)], str(out))
    w = meas.read_wrdata(str(out))
    assert np.allclose(w["time"], [0, 1e-9, 2e-9, 2.5e-9, 3.2e-9, 4.2e-9])
    assert np.allclose(w["v(a)"], [0, 1, 2, 10, 20, 21])


def test_join_runs_piece_short_of_the_restart_fails(tmp_path):
    _wave(tmp_path / "a.txt", [0, 1e-9], [0, 1])
    _wave(tmp_path / "b.txt", [0, 1e-9], [10, 11])
    with pytest.raises(ValueError):
        ld.join_runs(meas, [(str(tmp_path / "a.txt"), 0.0), (str(tmp_path / "b.txt"), 2e-9)],
                     str(tmp_path / "j.txt"))


def test_restart_deck_moves_every_source():
    t0, t_ref = 50e-9, 57.8e-9
    lines = ld.top_bench(1.8, 1, t_ref, 0.0, t_stop=120e-9, track=True, quad_en_at=ld.T_IDLE,
                         t0=t0)
    text = "\n".join(lines)
    assert "vring_en ring_en 0 1.8" in text and "vcp_en cp_en 0 1.8" in text
    assert f"time < {t_ref - ld.T_SWITCH - t0:.7g} ?" in text
    refp = next(ln for ln in lines if ln.startswith("vrefs"))
    first_rise = float(refp.split("pwl(")[1].split()[2])
    assert first_rise == pytest.approx(t_ref - t0)
    # a restart inside a reference pulse is refused
    with pytest.raises(ValueError):
        ld.top_bench(1.8, 1, t_ref, 0.0, t_stop=120e-9, track=True, t0=t_ref + 1e-9)


def test_lock_flop_in_every_deck_and_high_after_a_restart():
    print("lock: a flop of kit gates clocked by the reference, out of clear from lock_at")
    pre = ld.top_bench(1.8, 1, cp_en_at=0.0, track=True, lock_at=25e-9)
    run = ld.top_bench(1.8, 1, 57.8e-9, 0.0, t_stop=120e-9, track=True, lock_at=25e-9, t0=50e-9)
    assert [ln.split()[:3] for ln in pre] == [ln.split()[:3] for ln in run]
    assert "vlock_rb lock_rb 0 pwl(0 0 2.5e-08 0 2.505e-08 1.8)" in pre
    assert "vlock_rb lock_rb 0 1.8" in run
    assert sum(ln.startswith("xlock_g") for ln in pre) == 6
    assert not any(ln.startswith("vlock ") for ln in pre)
    # without lock_at, lock is tied high from the operating point
    assert "vlock lock 0 1.8" in ld.top_bench(1.8, 1)
    # a restart before the release moves it; one inside the release's edge is refused
    later = ld.top_bench(1.8, 1, 57.8e-9, 0.0, t_stop=120e-9, track=True, lock_at=55e-9,
                         t0=50e-9)
    assert "vlock_rb lock_rb 0 pwl(0 0 5e-09 0 5.05e-09 1.8)" in later
    with pytest.raises(ValueError):
        ld.top_bench(1.8, 1, 57.8e-9, 0.0, t_stop=120e-9, track=True, lock_at=49.98e-9,
                     t0=50e-9)


def _lock_file(tmp_path, lock_rises, fb_edges=(7.5e-9, 17.5e-9, 27.5e-9, 37.5e-9)):
    t = np.linspace(0, 50e-9, 50001)
    fb = np.zeros_like(t)
    for e in fb_edges:
        fb[(t >= e) & (t < e + 1.3e-9)] = 1.8
    lock = np.zeros_like(t)
    for k, e in enumerate(lock_rises):        # alternate rises and falls
        lock[t >= e] = 1.8 if k % 2 == 0 else 0.0
    with open(tmp_path / "prerun.txt", "w") as f:
        f.write(" time v(fb) v(lock)\n")
        for a, b, c in zip(t, fb, lock):
            f.write(f" {a:.9e} {b:.6e} {c:.6e}\n")
    return str(tmp_path)


def test_lock_edge_known_answer_and_misplaced(tmp_path):
    t, after = ld.lock_edge(_lock_file(tmp_path, [27.8e-9]), meas, 1.8, 25e-9, 50e-9)
    assert t == pytest.approx(27.8e-9, abs=2e-12)
    assert after == pytest.approx(0.3e-9, abs=3e-12)
    with pytest.raises(RuntimeError, match="once"):          # before lock_at
        ld.lock_edge(_lock_file(tmp_path, [17.8e-9]), meas, 1.8, 25e-9, 50e-9)
    with pytest.raises(RuntimeError, match="once"):          # rises, falls and rises
        ld.lock_edge(_lock_file(tmp_path, [27.8e-9, 30e-9, 38e-9]), meas, 1.8, 25e-9, 50e-9)
    with pytest.raises(RuntimeError, match="once"):          # never
        ld.lock_edge(_lock_file(tmp_path, []), meas, 1.8, 25e-9, 50e-9)
    with pytest.raises(RuntimeError, match="operating point"):
        ld.lock_edge(_lock_file(tmp_path, [0.0]), meas, 1.8, 25e-9, 50e-9)
    with pytest.raises(ValueError):
        ld.lock_edge(str(tmp_path / "missing"), meas, 1.8, 25e-9, 50e-9)


def test_tail_cycles_from_first_sign_change():
    assert ld.tail_cycles([100e-12, 40e-12, -10e-12, -30e-12, -5e-12]) == slice(2, 5)
    assert ld.tail_cycles([-100e-12, 10e-12, 30e-12]) == slice(1, 3)
    for bad in ([100e-12, 50e-12, 10e-12], [0.0, -1e-12], [1e-12], [1e-12, float("nan")]):
        with pytest.raises(ValueError):
            ld.tail_cycles(bad)


def test_settle_figures_drift_of_the_last_cycles(tmp_path):
    # fb lags the reference by 30 ps, then by 30 ps plus 0.1 ps more each cycle
    t_ref = np.arange(1, 81) * 10e-9
    err = np.where(np.arange(80) < 60, 30e-12, 30e-12 + 0.1e-12 * (np.arange(80) - 59))
    # pulses with 100 ps linear edges, each signal on its own corners
    def pulses(starts):
        pts = [(0.0, 0.0)]
        for s in starts:
            pts += [(s, 0.0), (s + 100e-12, 1.8), (s + 2e-9, 1.8), (s + 2.1e-9, 0.0)]
        return np.array(pts + [(805e-9, 0.0)]).T

    r_t, r_v = pulses(t_ref)
    f_t, f_v = pulses(t_ref + err)
    t = np.union1d(r_t, f_t)
    ref, fb = np.interp(t, r_t, r_v), np.interp(t, f_t, f_v)
    with open(tmp_path / "settle.txt", "w") as f:
        f.write(" time v(ref) v(fb) v(vctrl)\n")
        for a, b, c in zip(t, ref, fb):
            f.write(f" {a:.9e} {b:.6e} {c:.6e} 0.9\n")
    st = ld.settle_figures(str(tmp_path), meas, 1.8, 806e-9)   # the last 20 edges
    assert st["drift_s"] == pytest.approx(1.9e-12, abs=0.02e-12)
    assert st["lock_err_ps"] == pytest.approx(32.0, abs=0.05)
