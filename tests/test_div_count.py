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


def test_fmax_reads_the_grid_from_the_bottom_and_stops_at_the_first_failure():
    grid = (900, 1000, 1100, 1200, 1300)
    ns = (5, 8)
    asked = []

    def judge(n, f):
        asked.append((n, f))
        if f > 1100:
            raise ValueError(f"no result for N = {n} at {f} MHz")
        return not (n == 8 and f == 1100)

    assert dc.fmax_mhz(judge, grid, ns) == 1000
    assert (5, 1100) in asked and (8, 1100) in asked          # every N at the failing point
    assert not any(f > 1100 for _, f in asked)                # nothing above it


def test_fmax_needs_every_case_up_to_the_first_failure():
    grid = (900, 1000, 1100)
    ns = (5, 8)

    def judge(n, f):
        if (n, f) == (5, 1000):
            raise ValueError("no result for N = 5 at 1000 MHz")
        return True

    with pytest.raises(ValueError):
        dc.fmax_mhz(judge, grid, ns)
    right = {(n, f): True for n in ns for f in grid}
    del right[(8, 1100)]                                       # top point missing, all below right
    with pytest.raises(ValueError):
        dc.fmax_mhz(right, grid, ns)


def write_case(folder, n_file, n_div, f_mhz, cycles):
    """A case file as the deck writes it: clock at f, fb every n_div cycles, 1 mA supplies."""
    f = f_mhz * 1e6
    t = np.arange(0, cycles / f, 1 / (50 * f))
    ck = np.where(((t * f - 0.1) % 1.0) < 0.5, VDD, 0.0)
    fb = np.zeros_like(t)
    for k in range(cycles // n_div + 1):
        r = (k * n_div + 5.35) / f
        fb[(t >= r) & (t < r + 1 / f)] = VDD
    path = os.path.join(folder, f"div_n{n_file}_f{f_mhz}.txt")
    with open(path, "w") as fh:
        fh.write("time v(ckp) v(fb) i(vdiv) i(vdum)\n")
        for row in zip(t, ck, fb):
            fh.write(f"{row[0]:.6e} {row[1]:.4f} {row[2]:.4f} -1e-3 -1e-4\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    dc.main()
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_main_with_the_grid_left_out_above_its_first_failure(tmp_path, monkeypatch, capsys):
    for n in dc.NS:
        for f in dc.COUNT_MHZ[n]:
            write_case(tmp_path, n, n, f, 8 + 6 * n)
        for f in (900, 1000, 1100):
            write_case(tmp_path, n, n + (n == 7 and f == 1100), f, 8 + 6 * (n + 1))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["wrong_counts"] == "0"
    assert figures["fmax_mhz"] == "1000"
    assert abs(float(figures["power_mw"]) - 1.8) < 0.01        # 1 mA from 1.8 V
    assert abs(float(figures["dummy_power_mw"]) - 0.18) < 0.001


def test_main_counts_a_wrong_case_and_fails_on_a_missing_one(tmp_path, monkeypatch, capsys):
    for n in dc.NS:
        for f in dc.COUNT_MHZ[n]:
            write_case(tmp_path, n, n + (f == 6 * 115), f, 8 + 6 * (n + 1))
        for f in dc.GRID_MHZ:
            write_case(tmp_path, n, n, f, 8 + 6 * n)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["wrong_counts"] == "1"
    assert figures["fmax_mhz"] == "1300"
    os.remove(os.path.join(tmp_path, "div_n6_f1200.txt"))
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, capsys)
