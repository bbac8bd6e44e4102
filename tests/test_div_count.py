"""Tests of benches/div_count.py (the div bench's count, fmax and case logic)."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("div_count", os.path.join(ROOT, "benches", "div_count.py"))
dc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dc)

F = 1e9            # input clock, 1 GHz
DT = 10e-12        # sample step
VDD = 1.8


def clock(t):
    """Square wave at F, rising at t = k/F + 0.1 ns."""
    return np.where(((t * F - 0.1) % 1.0) < 0.5, VDD, 0.0)


def fb_wave(t, rises, highs):
    """fb high from each rise for the matching high time."""
    v = np.zeros_like(t)
    for r, h in zip(rises, highs):
        v[(t >= r) & (t < r + h)] = VDD
    return v


def make(n_div, cycles=60, highs_cycles=None):
    t = np.arange(0, cycles / F, DT)
    rises = [(k * n_div + 0.35) / F for k in range(cycles // n_div + 1)]
    if highs_cycles is None:
        highs_cycles = [1] * len(rises)
    highs = [h / F for h in highs_cycles]
    return t, clock(t), fb_wave(t, rises, highs)


def test_known_count_seven():
    t, ck, fb = make(7)
    counts = dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5)
    assert counts == [7] * 5
    assert dc.case_right(counts, 7)
    assert not dc.case_right(counts, 8)


def test_factor_two_is_wrong():
    t, ck, fb = make(10, cycles=120)
    counts = dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5)
    assert counts == [10] * 5
    assert not dc.case_right(counts, 5)


def test_rising_edges_of_fb_are_counted():
    # rises every 6 cycles, high time alternating 1 and 3 cycles: falling edges are 4 and 8 apart
    t, ck, fb = make(6, cycles=80, highs_cycles=[1, 3] * 7)
    counts = dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5)
    assert counts == [6] * 5


def test_rising_edges_of_clock_are_counted():
    # a clock at 1 GHz counted on both edges would read 2N
    t, ck, fb = make(5)
    counts = dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5)
    assert counts == [5] * 5


def test_too_few_fb_edges_is_a_wrong_case():
    t, ck, _ = make(8)
    fb = np.zeros_like(t)
    counts = dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5)
    assert counts is None
    assert not dc.case_right(counts, 8)
    t, ck, fb = make(8, cycles=50)          # only 4 fb cycles after 16 settling cycles
    assert dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 5) is None


def test_one_bad_cycle_makes_the_case_wrong():
    t = np.arange(0, 70 / F, DT)
    rises = [(k * 7 + 0.35) / F for k in range(10)]
    rises[4] += 1 / F                        # one fb cycle of 8, the next of 6
    fb = fb_wave(t, rises, [1 / F] * len(rises))
    counts = dc.cycle_counts(t, clock(t), fb, VDD / 2, 16 / F, 5)
    assert counts == [8, 6, 7, 7, 7]
    assert not dc.case_right(counts, 7)


def test_fmax_picks_the_highest_all_right_frequency_either_order():
    grid = (900, 1000, 1100, 1200)
    ns = (5, 8)
    right = {(n, f): True for n in ns for f in grid}
    right[(5, 1200)] = False
    assert dc.fmax_mhz(right, grid, ns) == 1100
    right = {(n, f): True for n in ns for f in grid}
    right[(8, 1200)] = False
    assert dc.fmax_mhz(right, grid, ns) == 1100
    right = {(n, f): True for n in ns for f in grid}
    assert dc.fmax_mhz(right, grid, ns) == 1200
    assert dc.fmax_mhz(right, tuple(reversed(grid)), ns) == 1200


def test_fmax_stops_at_the_first_failure():
    grid = (900, 1000, 1100, 1200)
    ns = (5, 8)
    right = {(n, f): True for n in ns for f in grid}
    right[(8, 1000)] = False                 # fails at 1000, right again at 1100 and 1200
    assert dc.fmax_mhz(right, grid, ns) == 900


def test_fmax_raises_when_nothing_counts_right_or_a_case_is_missing():
    grid = (900, 1000)
    ns = (5, 8)
    right = {(n, f): True for n in ns for f in grid}
    right[(5, 900)] = False
    with pytest.raises(ValueError):
        dc.fmax_mhz(right, grid, ns)
    right = {(5, 900): True, (8, 900): True, (5, 1000): True}
    with pytest.raises(ValueError):
        dc.fmax_mhz(right, grid, ns)


def test_garbled_or_dead_inputs_raise():
    t, ck, fb = make(7)
    bad = ck.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dc.cycle_counts(t, bad, fb, VDD / 2, 16 / F, 5)
    with pytest.raises(ValueError):
        dc.cycle_counts(t, np.zeros_like(t), fb, VDD / 2, 16 / F, 5)   # clock never ran
    with pytest.raises(ValueError):
        dc.cycle_counts(t[::-1], ck, fb, VDD / 2, 16 / F, 5)          # time not increasing
    with pytest.raises(ValueError):
        dc.cycle_counts(t, ck, fb, VDD / 2, 16 / F, 0)


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises((ValueError, OSError)):
        dc.load_case(str(tmp_path), 5, 500)
    p = tmp_path / "div_n5_f500.txt"
    p.write_text("time v(ckp) v(fb)\n0 0 0\n1e-12 garbage 0\n")
    with pytest.raises(ValueError):
        dc.load_case(str(tmp_path), 5, 500)
    p.write_text("time v(ckp) v(xx)\n0 0 0\n1e-12 1 0\n2e-12 1 0\n")
    with pytest.raises(ValueError):
        dc.load_case(str(tmp_path), 5, 500)
