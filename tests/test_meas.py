"""Unit tests of tools/meas.py: signals with known answers, tight enough to
catch a factor of 2, a swapped edge or a swapped sign, and garbled or missing
input, which must raise ValueError.  Waveform files: tests/cases/
(written by tests/cases/make_cases.py)."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import meas  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def pm_clock_edges(fc, fm, beta, n, t_start=0.0):
    """Rising-edge times of cos(2*pi*fc*t + beta*sin(2*pi*fm*t)): the times
    where the phase reaches 2*pi*k, solved by fixed-point iteration."""
    k = np.arange(n, dtype=float)
    t = k / fc
    for _ in range(30):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * fm * t)) / fc
    return t + t_start


# ------------------------------------------------------------ read_wrdata

def test_read_wrdata_iq_file():
    w = meas.read_wrdata(case("iq_800mhz.txt"))
    assert list(w) == ["time", "v(o0p)", "v(o0n)", "v(o90p)", "v(o90n)"]
    assert all(v.size == 321 for v in w.values())
    assert w["time"][0] == 0.0
    assert w["time"][-1] == pytest.approx(10e-9, rel=1e-6)
    assert np.all(np.diff(w["time"]) > 0)
    assert w["v(o90n)"][0] == pytest.approx(1.75)


def test_read_wrdata_real_ngspice_layout(tmp_path):
    # Leading and trailing blanks as ngspice writes them, and a blank line.
    p = tmp_path / "w.txt"
    p.write_text(" time            v(a)            i(v1)          \n"
                 " 0.00000000e+00  1.00000000e+00 -1.00000000e-03 \n"
                 "\n"
                 " 1.00000000e-12  2.00000000e+00 -2.00000000e-03 \n")
    w = meas.read_wrdata(p)
    np.testing.assert_array_equal(w["i(v1)"], [-1e-3, -2e-3])
    np.testing.assert_array_equal(w["time"], [0.0, 1e-12])


def test_read_wrdata_repeated_time_keeps_later_row(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a)\n 0 1\n 1e-12 2\n 1e-12 5\n 2e-12 3\n")
    w = meas.read_wrdata(p)
    np.testing.assert_array_equal(w["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(w["v(a)"], [1.0, 5.0, 3.0])


def test_read_wrdata_repeated_time_case_reads():
    w = meas.read_wrdata(case("time_repeat.txt"))
    assert np.all(np.diff(w["time"]) > 0)


@pytest.mark.parametrize("name", [
    "does_not_exist.txt", "ragged.txt", "extra_column.txt", "nan.txt", "time_back.txt",
    "no_header.txt", "text_field.txt", "header_only.txt",
    "empty.txt"])
def test_read_wrdata_garbled_raises(name):
    with pytest.raises(ValueError):
        meas.read_wrdata(case(name))


def test_read_wrdata_header_not_time_raises(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" frequency v(a)\n 1 2\n 2 3\n")
    with pytest.raises(ValueError, match="time"):
        meas.read_wrdata(p)


def test_read_wrdata_directory_raises():
    with pytest.raises(ValueError):
        meas.read_wrdata(CASES)


# ------------------------------------------------------------ differential

def test_differential_sign_and_missing_key():
    w = {"time": np.array([0.0, 1.0]), "p": np.array([1.0, 0.5]),
         "n": np.array([0.2, 0.9])}
    np.testing.assert_allclose(meas.differential(w, "p", "n"), [0.8, -0.4])
    np.testing.assert_allclose(meas.differential(w, "n", "p"), [-0.8, 0.4])
    with pytest.raises(ValueError):
        meas.differential(w, "p", "v(missing)")
    with pytest.raises(ValueError):
        meas.differential({"p": np.ones(3), "n": np.ones(2)}, "p", "n")


# ------------------------------------------------------------ crossings

def test_crossings_rise_fall_both_exact():
    # Triangle 0 -> 2 -> 0 -> 2: level 0.5 rises at 0.25, falls at 1.75,
    # rises at 2.25.
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    np.testing.assert_allclose(meas.crossings(t, v, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(meas.crossings(t, v, 0.5, "fall"), [1.75])
    np.testing.assert_allclose(meas.crossings(t, v, 0.5, "both"),
                               [0.25, 1.75, 2.25])
    np.testing.assert_allclose(meas.crossings(t, v, 0.5, "rise", t0=1.0),
                               [2.25])
    np.testing.assert_allclose(meas.crossings(t, v, 0.5, "rise", t1=1.0),
                               [0.25])


def test_crossings_level_matters():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 1.8])
    assert meas.crossings(t, v, 0.9)[0] == pytest.approx(0.5)
    assert meas.crossings(t, v, 0.45)[0] == pytest.approx(0.25)


def test_crossings_from_file_differential():
    w = meas.read_wrdata(case("iq_800mhz.txt"))
    d = meas.differential(w, "v(o0p)", "v(o0n)")
    r = meas.crossings(w["time"], d, 0.0, "rise", t0=0.1e-9)
    f = meas.crossings(w["time"], d, 0.0, "fall")
    np.testing.assert_allclose(r, np.arange(1, 8) * 1.25e-9, atol=0.05e-12)
    np.testing.assert_allclose(f, np.arange(8) * 1.25e-9 + 0.625e-9,
                               atol=0.05e-12)


def test_crossings_none_in_window_raises():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    with pytest.raises(ValueError):
        meas.crossings(t, v, 0.5, "rise", t0=0.5, t1=2.0)
    with pytest.raises(ValueError):
        meas.crossings(t, v, 5.0, "both")


@pytest.mark.parametrize("t,v,kw", [
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], {}),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], {}),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], {}),
    ([0.0, 1.0, 2.0], [0.0, 1.0], {}),
    ([], [], {}),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], {"edge": "up"}),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], {"t0": 1.5, "t1": 0.5}),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], {"level": float("nan")}),
])
def test_crossings_garbled_raises(t, v, kw):
    with pytest.raises(ValueError):
        meas.crossings(t, v, **kw)


# ------------------------------------------------------------ frequency

def test_frequency_sine_file():
    w = meas.read_wrdata(case("iq_800mhz.txt"))
    d = meas.differential(w, "v(o0p)", "v(o0n)")
    assert meas.frequency(w["time"], d) == pytest.approx(800e6, rel=1e-5)
    # Single-ended at mid-rail gives the same.
    assert meas.frequency(w["time"], w["v(o90p)"], 0.9) == \
        pytest.approx(800e6, rel=1e-5)


def test_frequency_needs_two_edges():
    # Rising crossings at 0 and 1 ns only.
    t = np.linspace(0, 1.5e-9, 301)
    v = np.sin(2 * np.pi * 1e9 * t)
    assert meas.frequency(t, v) == pytest.approx(1e9, rel=1e-5)
    with pytest.raises(ValueError):
        meas.frequency(t, v, t0=0.1e-9)


# ------------------------------------------------------------ duty

def test_duty_30_pct_square_file():
    w = meas.read_wrdata(case("square_duty30.txt"))
    t, v = w["time"], w["v(out)"]
    assert meas.duty_pct(t, v, 0.9) == pytest.approx(30.0, abs=0.1)
    # The complement is high 70 % of the time: a swapped edge reads 70.
    assert meas.duty_pct(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=0.1)
    # 800 MHz
    assert meas.frequency(t, v, 0.9) == pytest.approx(800e6, rel=1e-9)


def test_duty_sine_is_50():
    w = meas.read_wrdata(case("iq_800mhz.txt"))
    d = meas.differential(w, "v(o90p)", "v(o90n)")
    assert meas.duty_pct(w["time"], d) == pytest.approx(50.0, abs=0.05)


def test_duty_offset_level_on_sine():
    # sin above 0.5 for (1/2 - asin(0.5)/pi) = 1/3 of the period.
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t)
    assert meas.duty_pct(t, v, 0.5) == pytest.approx(100 / 3, abs=0.05)


def test_duty_uneven_periods_whole_periods_only():
    # Rises at 0.5, 3.5, 5.5, 8.5; falls at 1.5, 4.5, 6.5 (and 9.5, after
    # the last whole period): high 3 of 8 -> 37.5 %.
    t = np.arange(11, dtype=float)
    v = np.array([0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0], dtype=float)
    assert meas.duty_pct(t, v, 0.5) == pytest.approx(37.5, abs=1e-9)


def test_duty_one_edge_raises():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    with pytest.raises(ValueError):
        meas.duty_pct(t, v, 0.5)


# ------------------------------------------------------------ phase

def test_phase_q_lags_i_by_90_file():
    w = meas.read_wrdata(case("iq_800mhz.txt"))
    t = w["time"]
    i = meas.differential(w, "v(o0p)", "v(o0n)")
    q = meas.differential(w, "v(o90p)", "v(o90n)")
    assert meas.phase_lag_deg(t, i, q) == pytest.approx(90.0, abs=0.1)
    assert meas.phase_lag_deg(t, q, i) == pytest.approx(270.0, abs=0.1)
    # Swapping Q's polarity adds 180.
    assert meas.phase_lag_deg(t, i, -q) == pytest.approx(270.0, abs=0.1)


@pytest.mark.parametrize("lag", [1.0, 45.0, 135.0, 200.0, 359.0])
def test_phase_known_lags(lag):
    t = np.linspace(0, 20e-9, 40001)
    a = np.sin(2 * np.pi * 1e9 * t)
    b = np.sin(2 * np.pi * 1e9 * t - math.radians(lag))
    got = meas.phase_lag_deg(t, a, b)
    assert 0.0 <= got < 360.0
    assert got == pytest.approx(lag, abs=0.05)


def test_phase_zero_lag_reads_zero_not_360():
    t = np.linspace(0, 20e-9, 40001)
    a = np.sin(2 * np.pi * 1e9 * t)
    got = meas.phase_lag_deg(t, a, a.copy())
    assert 0.0 <= got < 360.0
    assert min(got, 360.0 - got) < 1e-6


def test_phase_different_frequency_raises():
    t = np.linspace(0, 20e-9, 40001)
    a = np.sin(2 * np.pi * 1e9 * t)
    b = np.sin(2 * np.pi * 1.1e9 * t)
    with pytest.raises(ValueError):
        meas.phase_lag_deg(t, a, b)
    with pytest.raises(ValueError):
        meas.phase_lag_deg(t, a, np.zeros_like(a))


# ------------------------------------------------------------ edge errors

def test_edge_errors_sign():
    ref = np.arange(10) * 10e-9
    late = ref + 30e-12
    early = ref - 30e-12
    np.testing.assert_allclose(meas.edge_errors(ref, late), 30e-12, rtol=1e-6)
    np.testing.assert_allclose(meas.edge_errors(ref, early), -30e-12,
                               rtol=1e-6)


def test_edge_errors_picks_nearest():
    ref = np.array([0.0, 10.0, 20.0])
    fb = np.array([-4.0, 3.0, 12.0, 16.0, 27.0])
    np.testing.assert_allclose(meas.edge_errors(ref, fb), [3.0, 2.0, -4.0])
    # Feedback faster than reference: nearest still wins.
    np.testing.assert_allclose(meas.edge_errors([5.0], [0.0, 1.0, 4.5, 9.0]),
                               [-0.5])


@pytest.mark.parametrize("ref,fb", [
    ([], [1.0]), ([1.0], []), ([2.0, 1.0], [1.0]), ([1.0], [2.0, 2.0]),
    ([float("nan")], [1.0])])
def test_edge_errors_garbled_raises(ref, fb):
    with pytest.raises(ValueError):
        meas.edge_errors(ref, fb)


# ------------------------------------------------------------ TIE

def test_tie_of_linear_ramp_is_zero():
    edges = 3.7e-9 + np.arange(200) * 1.25e-9
    x = meas.tie(edges)
    assert x.size == 200
    assert np.max(np.abs(x)) < 1e-20


def test_tie_of_sinusoidal_modulation():
    # 800 MHz edges with a 2 ps-peak sinusoidal displacement at fc/8
    # (samples land on the peaks), 25 modulation periods: pk-pk 4 ps.
    fc, a = 800e6, 2e-12
    k = np.arange(200)
    edges = 1e-9 + k / fc + a * np.sin(2 * np.pi * k / 8)
    x = meas.tie(edges)
    assert meas.pk_pk(x) == pytest.approx(2 * a, rel=0.01)
    # The straight line carries the frequency, not the TIE: a frequency
    # offset alone gives no TIE.
    assert meas.pk_pk(meas.tie(k / 801e6)) < 1e-20


def test_tie_garbled_raises():
    with pytest.raises(ValueError):
        meas.tie([0.0, 1.0])
    with pytest.raises(ValueError):
        meas.tie([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(ValueError):
        meas.pk_pk([])
    with pytest.raises(ValueError):
        meas.pk_pk([1.0, float("inf")])


def test_pk_pk():
    assert meas.pk_pk([1.0, -2.0, 0.5]) == pytest.approx(3.0)


# ------------------------------------------------------------ spur

@pytest.mark.parametrize("level", [-30.0, -40.0, -60.0])
def test_spur_of_known_pm_clock(level):
    fc, fm = 800e6, 100e6
    beta = 2 * 10 ** (level / 20)
    edges = pm_clock_edges(fc, fm, beta, 241, t_start=0.3e-9)  # 30 periods
    assert meas.spur_dbc(edges, fm, fc) == pytest.approx(level, abs=0.5)


def test_spur_known_tone_within_1db_on_8_periods():
    # the loop bench's locked window: 8 reference periods, 65 edges
    fc, fm = 800e6, 100e6
    edges = pm_clock_edges(fc, fm, 2 * 10 ** (-45 / 20), 65, t_start=0.2e-9)
    assert meas.spur_dbc(edges, fm, fc) == pytest.approx(-45.0, abs=1.0)


def test_spur_short_record_and_non_integer_periods():
    # 4.4 periods of the offset frequency, starting mid-cycle: cut to 4.
    fc, fm = 800e6, 100e6
    beta = 2 * 10 ** (-40 / 20)
    edges = pm_clock_edges(fc, fm, beta, 37, t_start=0.1e-9)
    assert meas.spur_dbc(edges, fm, fc) == pytest.approx(-40.0, abs=0.5)


def test_spur_from_waveform_crossings():
    # PM sine at 800 MHz, -34 dBc at 100 MHz, 50 points a cycle: edges by
    # crossings(), then spur.  A factor of 2 in beta would read -28 or -40.
    fc, fm, level = 800e6, 100e6, -34.0
    beta = 2 * 10 ** (level / 20)
    t = np.arange(0, 60e-9, 1 / fc / 50)
    v = np.cos(2 * np.pi * fc * t + beta * np.sin(2 * np.pi * fm * t)
               - np.pi / 2)
    edges = meas.crossings(t, v, 0.0, "rise")
    assert meas.spur_dbc(edges, fm, fc) == pytest.approx(level, abs=0.5)


def test_spur_quadratic_pull_in_reads_far_below():
    # review L3: a pull-in of 131 ps over 8 periods with no 100 MHz content
    # read -46 dBc with a line fit; the mean frequency stays at 800 MHz
    fc, fm = 800e6, 100e6
    k = np.arange(65, dtype=float)
    x = k / k[-1]
    edges = k / fc + 131e-12 * (x * x - x)
    assert meas.spur_dbc(edges, fm, fc) < -80.0


def test_spur_tone_on_a_pull_in_still_reads():
    fc, fm = 800e6, 100e6
    edges = pm_clock_edges(fc, fm, 2 * 10 ** (-40 / 20), 65)
    x = np.arange(65) / 64.0
    edges = edges + 100e-12 * (x * x - x)
    assert meas.spur_dbc(edges, fm, fc) == pytest.approx(-40.0, abs=1.0)


@pytest.mark.parametrize("offset", [0.02, -0.02, 1e-3, -1e-3])
def test_spur_frequency_offset_fails(offset):
    # a clean clock 2 % off read -133 dBc with a line fit (review L3)
    fm = 100e6
    edges = np.arange(65) / (800e6 * (1 + offset))
    with pytest.raises(ValueError, match="off"):
        meas.spur_dbc(edges, fm, 800e6)


def test_spur_offset_inside_tolerance_reads():
    edges = pm_clock_edges(800.2e6, 100e6, 2 * 10 ** (-40 / 20), 65)
    assert meas.spur_dbc(edges, 100e6, 800e6) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, 100e6, 800e6, tol=1e-4)


def test_spur_wrong_offset_reads_low():
    fc, fm = 800e6, 100e6
    edges = pm_clock_edges(fc, fm, 2 * 10 ** (-40 / 20), 241)
    assert meas.spur_dbc(edges, 50e6, fc) < -70.0


def test_spur_raises():
    fc, fm = 800e6, 100e6
    edges = pm_clock_edges(fc, fm, 0.02, 241)
    with pytest.raises(ValueError):  # 3.75 periods of fm
        meas.spur_dbc(edges[:31], fm, fc)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, 0.0, fc)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, 500e6, fc)  # above half the carrier
    with pytest.raises(ValueError):
        meas.spur_dbc(edges[::-1], fm, fc)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, float("nan"), fc)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, fm, None)
    with pytest.raises(ValueError):
        meas.spur_dbc(edges, fm, fc, order=0)


def test_spur_clean_clock_reads_far_below():
    assert meas.spur_dbc(np.arange(100) / 800e6, 100e6, 800e6) < -150.0


# ------------------------------------------------------------ step response

PS = 1e-12
# a step of 100 ps, in within 20 ps between cycles 3 and 4, overshoot to -36 ps
STEP = [100 * PS, 80 * PS, 40 * PS, 30 * PS, -10 * PS, -36 * PS, -30 * PS, -15 * PS, 2 * PS]


def test_step_peak_is_overshoot_after_first_zero_crossing():
    assert meas.step_peak(STEP) == pytest.approx(36 * PS)
    # a step with the reference behind: the same shape, signs swapped
    assert meas.step_peak([-x for x in STEP]) == pytest.approx(36 * PS)


def test_step_peak_no_overshoot_is_zero():
    assert meas.step_peak([100 * PS, 50 * PS, 20 * PS, 5 * PS]) == 0.0


def test_step_peak_still_growing_at_the_end_raises():
    with pytest.raises(ValueError, match="grows"):
        meas.step_peak(STEP[:6])                      # ends on -36 ps


def test_step_peak_garbled_raises():
    for bad in ([], [100 * PS], [0.0, 5 * PS], [100 * PS, float("nan")], "abc"):
        with pytest.raises(ValueError):
            meas.step_peak(bad)


def test_step_peak_cycle_is_the_overshoots_index():
    assert meas.step_peak_cycle(STEP) == 5
    assert meas.step_peak_cycle([-x for x in STEP]) == 5
    # a larger value before the sign change is not the overshoot
    assert meas.step_peak_cycle([100 * PS, -20 * PS, -40 * PS, -10 * PS]) == 2


def test_step_peak_cycle_without_overshoot_or_at_the_end_raises():
    with pytest.raises(ValueError, match="never"):
        meas.step_peak_cycle([100 * PS, 50 * PS, 20 * PS, 5 * PS])
    with pytest.raises(ValueError, match="grows"):
        meas.step_peak_cycle(STEP[:6])
    for bad in ([], [100 * PS], [0.0, 5 * PS], [100 * PS, float("nan")]):
        with pytest.raises(ValueError):
            meas.step_peak_cycle(bad)


def test_settling_cycles_interpolates_first_entry():
    # first within 20 ps at cycle 4 (-10 ps); cycle 3 at 30 ps
    assert meas.settling_cycles(STEP, 20 * PS) == pytest.approx(3 + 10 / 20)
    assert meas.settling_cycles([-x for x in STEP], 20 * PS) == pytest.approx(3 + 10 / 20)
    # a wider band is entered earlier
    assert meas.settling_cycles(STEP, 60 * PS) == pytest.approx(1 + 20 / 40)


def test_settling_cycles_never_inside_or_too_small_raises():
    with pytest.raises(ValueError, match="not within"):
        meas.settling_cycles(STEP[:4], 20 * PS)
    with pytest.raises(ValueError, match="too small"):
        meas.settling_cycles(STEP, 200 * PS)
    for bad in ([], [100 * PS, float("inf"), 0.0], None):
        with pytest.raises(ValueError):
            meas.settling_cycles(bad, 20 * PS)
    with pytest.raises(ValueError):
        meas.settling_cycles(STEP, -20 * PS)


def test_model_error_picks_the_larger_in_both_orders():
    settle = meas.settling_cycles(STEP, 20 * PS)            # 3.5 cycles
    # the model's peak 10 % high, settling the same: 10 %
    model = list(STEP)
    model[5] = -39.6 * PS
    assert meas.step_model_error_pct(STEP, model, 20 * PS) == pytest.approx(10.0)
    # the model comes in a cycle later (+29 %), peak the same: 29 % (not 10, not 0)
    late = STEP[:4] + [30 * PS] + STEP[4:]
    assert meas.step_model_error_pct(STEP, late, 20 * PS) == pytest.approx(100 / settle)
    # both: the larger wins whichever it is
    both = list(late)
    both[6] = -39.6 * PS
    assert meas.step_model_error_pct(STEP, both, 20 * PS) == pytest.approx(100 / settle)
    big_peak = list(STEP)
    big_peak[5] = -54 * PS                                # +50 %
    assert meas.step_model_error_pct(STEP, big_peak, 20 * PS) == pytest.approx(50.0)


def test_model_error_no_measured_overshoot_or_unsettled_model_raises():
    with pytest.raises(ValueError, match="overshoot"):
        meas.step_model_error_pct([100 * PS, 50 * PS, 10 * PS, 5 * PS], STEP, 20 * PS)
    with pytest.raises(ValueError, match="not within"):
        meas.step_model_error_pct(STEP, [100 * PS, 90 * PS, 80 * PS, -50 * PS, -40 * PS],
                                  20 * PS)


# ------------------------------------------------------------ power

def test_power_known_current_file():
    w = meas.read_wrdata(case("supply_2ma.txt"))
    t, i = w["time"], w["i(vdd)"]
    assert meas.average_power_w(t, i, 1.8) == pytest.approx(4.176e-3,
                                                            rel=1e-9)
    # Either sign of probe.
    assert meas.average_power_w(t, -i, 1.8) == pytest.approx(4.176e-3,
                                                             rel=1e-9)
    # Window between spikes 1 and 2 (1.0 to 2.0 ns holds the spike at
    # 1.875 ns): 2 mA + 0.4 pC / 1 ns = 2.4 mA.
    assert meas.average_power_w(t, i, 1.8, 1.0e-9, 2.0e-9) == \
        pytest.approx(1.8 * 2.4e-3, rel=1e-9)
    # Window inside a flat part, between samples.
    assert meas.average_power_w(t, i, 1.71, 0.7e-9, 1.8e-9) == \
        pytest.approx(1.71 * 2e-3, rel=1e-9)


def test_power_non_uniform_grid_trapezoid():
    # i = -(1 mA + 1 mA * t/T) on a non-uniform grid: mean 1.5 mA exactly.
    t = np.array([0.0, 0.1, 0.15, 0.6, 1.0]) * 1e-9
    i = -(1e-3 + 1e-3 * t / 1e-9)
    assert meas.average_power_w(t, i, 2.0) == pytest.approx(3e-3, rel=1e-12)


def test_power_small_reverse_glitch_accepted():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, -1e-3)
    i[500] = 2e-3  # one sample of reverse current
    p = meas.average_power_w(t, i, 1.8)
    assert p == pytest.approx(1.8e-3, rel=0.01)


def test_power_sign_changing_probe_raises():
    t = np.linspace(0, 10e-9, 1001)
    i = 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        meas.average_power_w(t, i, 1.8)
    with pytest.raises(ValueError):  # mostly reverse, offset by a DC part
        meas.average_power_w(t, -0.2e-3 + 1e-3 * np.sin(2e9 * np.pi * t), 1.8)


@pytest.mark.parametrize("kw", [
    {"vdd": 0.0}, {"vdd": -1.8}, {"vdd": float("nan")},
    {"t0": 5e-9, "t1": 5e-9}, {"t0": -1e-9}, {"t1": 11e-9}])
def test_power_garbled_raises(kw):
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)
    args = {"vdd": 1.8}
    args.update(kw)
    with pytest.raises(ValueError):
        meas.average_power_w(t, i, **args)


def test_power_zero_or_nan_current_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        meas.average_power_w(t, np.zeros_like(t), 1.8)
    i = np.full_like(t, -1e-3)
    i[3] = np.nan
    with pytest.raises(ValueError):
        meas.average_power_w(t, i, 1.8)


# ------------------------------------------------------------ worst

def test_worst_both_orders():
    assert meas.worst([1.0, 2.0], "max") == 2.0
    assert meas.worst([2.0, 1.0], "max") == 2.0
    assert meas.worst([1.0, 2.0], "min") == 1.0
    assert meas.worst([2.0, 1.0], "min") == 1.0
    assert meas.worst([-3.0, 2.0], "absmax") == -3.0
    assert meas.worst([2.0, -3.0], "absmax") == -3.0
    assert meas.worst([3.0, -2.0], "absmax") == 3.0
    assert meas.worst([-2.0, 3.0], "absmax") == 3.0
    assert meas.worst(np.array([0.5, -0.7, 0.6])) == 0.6


@pytest.mark.parametrize("values,sense", [
    ([], "max"), ([1.0, float("nan")], "max"), ([1.0], "mean"),
    (None, "max"), (3.0, "min")])
def test_worst_garbled_raises(values, sense):
    with pytest.raises(ValueError):
        meas.worst(values, sense)


# ------------------------------------------------------------ charge_linearity

PS = 1e-12
FC = 1e-15
TABLE = np.arange(-40, 41, 4) * PS            # 21 errors, 4 ps apart


def test_charge_linearity_straight_table():
    r = meas.charge_linearity(TABLE, 0.25 * FC / PS * TABLE + 3 * FC, 8 * PS)
    assert r["slope"] == pytest.approx(0.25 * FC / PS, rel=1e-9)
    assert r["departure_pct"] == pytest.approx(0.0, abs=1e-9)
    assert len(r["local"]) == 19


def test_charge_linearity_kink():
    # slope s below zero error, s + d above: the least-squares slope is s + d/2, and every
    # local slope departs by d/2 (the pair across the kink reads s + d/2 itself)
    s, d = 0.24 * FC / PS, 0.04 * FC / PS
    q = s * TABLE + d * np.maximum(TABLE, 0)
    r = meas.charge_linearity(TABLE, q, 8 * PS)
    assert r["slope"] == pytest.approx(s + d / 2, rel=1e-9)
    assert r["departure_pct"] == pytest.approx(100 * (d / 2) / (s + d / 2), rel=1e-6)


@pytest.mark.parametrize("where", [-20, 12])
def test_charge_linearity_one_jag_either_side(where):
    # a 0.5 fC jag on one point tilts the mean slope towards it, so the worst pair is the one
    # on the jag's far side from the table's centre
    q = 0.25 * FC / PS * TABLE
    k = int(np.argmin(np.abs(TABLE - where * PS)))
    q[k] += 0.5 * FC
    r = meas.charge_linearity(TABLE, q, 8 * PS)
    de = TABLE - TABLE.mean()
    slope = 0.25 * FC / PS + 0.5 * FC * de[k] / np.sum(de * de)
    assert r["slope"] == pytest.approx(slope, rel=1e-9)
    assert r["departure_pct"] == pytest.approx(
        100 * (0.5 * FC / (8 * PS) + abs(slope - 0.25 * FC / PS)) / slope, rel=1e-6)
    assert r["worst_at"] == pytest.approx((where - 8 if where < 0 else where) * PS)


def test_charge_linearity_larger_of_two_jags():
    q = 0.25 * FC / PS * TABLE
    q[5] += 0.2 * FC
    q[15] -= 0.6 * FC
    r = meas.charge_linearity(TABLE, q, 8 * PS)
    assert r["worst_at"] == pytest.approx(TABLE[15])
    q = 0.25 * FC / PS * TABLE
    q[5] -= 0.6 * FC
    q[15] += 0.2 * FC
    r = meas.charge_linearity(TABLE, q, 8 * PS)
    assert r["worst_at"] == pytest.approx(TABLE[3])


def test_charge_linearity_wrong_sign_fails():
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE, -0.25 * FC / PS * TABLE, 8 * PS)


def test_charge_linearity_flat_fails():
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE, np.full(TABLE.size, 2 * FC), 8 * PS)


def test_charge_linearity_too_few_points_fails():
    e = TABLE[:4]
    with pytest.raises(ValueError):
        meas.charge_linearity(e, 0.25 * FC / PS * e, 8 * PS)


def test_charge_linearity_no_pairs_fails():
    e = np.arange(0, 50, 10) * PS
    with pytest.raises(ValueError):
        meas.charge_linearity(e, 0.25 * FC / PS * e, 8 * PS)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_charge_linearity_non_finite_fails(bad):
    q = 0.25 * FC / PS * TABLE
    q[3] = bad
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE, q, 8 * PS)


def test_charge_linearity_garbled_input_fails():
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE, 0.25 * FC / PS * TABLE[:-1], 8 * PS)
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE[::-1], 0.25 * FC / PS * TABLE, 8 * PS)
    with pytest.raises(ValueError):
        meas.charge_linearity(TABLE, 0.25 * FC / PS * TABLE, 0.0)
