"""Unit tests of tools/band_switch.py: known settling tails, plate levels and time constants, and
garbled input, which must raise ValueError."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import band_switch as bs  # noqa: E402


def chirp(f_end, dev, tau, t_switch, t_stop, dt=1e-12):
    """A sine whose frequency is f_end * (1 + dev * exp(-(t - t_switch) / tau)) after t_switch."""
    t = np.arange(0.0, t_stop, dt)
    after = np.clip(t - t_switch, 0.0, None)
    f = f_end * (1.0 + dev * np.exp(-after / tau) * (t >= t_switch))
    phase = 2 * np.pi * np.cumsum(f) * dt
    return t, np.sin(phase)


def test_cycle_frequencies_of_a_steady_sine():
    t = np.arange(0.0, 20e-9, 1e-12)
    starts, freqs = bs.cycle_frequencies(t, np.sin(2 * np.pi * 800e6 * t), 0.0, 20e-9)
    assert np.allclose(freqs, 800e6, rtol=1e-4)
    assert starts.size == freqs.size


def test_settling_table_follows_a_tail_and_its_sign():
    for dev in (0.01, -0.01):
        t, v = chirp(700e6, dev, 5e-9, 10e-9, 70e-9)
        starts, freqs = bs.cycle_frequencies(t, v, 5e-9, 70e-9)
        reference, rows = bs.settling_table(starts, freqs, 10e-9, 70e-9, 10e-9)
        assert reference == pytest.approx(700e6, rel=1e-4)
        period = 1 / 700e6
        for dt, d in rows:
            expected = 100 * dev * np.exp(-(dt + period / 2) / 5e-9)
            assert d == pytest.approx(expected, abs=0.02)
        assert rows[0][1] == pytest.approx(100 * dev * np.exp(-rows[0][0] / 5e-9), rel=0.2)
        assert all(np.sign(d) == np.sign(dev) for dt, d in rows if dt < 20e-9)


def test_settling_table_needs_a_reference():
    with pytest.raises(ValueError):
        bs.settling_table([1e-9, 2e-9], [1e9, 1e9], 0.0, 100e-9, 10e-9)
    with pytest.raises(ValueError):
        bs.settling_table([1e-9, 2e-9], [1e9], 0.0, 3e-9, 10e-9)
    with pytest.raises(ValueError):
        bs.settling_table([1e-9, 2e-9], [1e9, -1e9], 0.0, 3e-9, 10e-9)


def test_cycle_averages_give_the_offset_of_a_sine():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.9 + 0.7 * np.sin(2 * np.pi * 1e9 * t)
    edges = np.arange(1e-9, 9.5e-9, 1e-9)
    assert np.allclose(bs.cycle_averages(t, v, edges), 0.9, atol=1e-4)
    with pytest.raises(ValueError):
        bs.cycle_averages(t, v, [5e-9])
    with pytest.raises(ValueError):
        bs.cycle_averages(t, v, [5e-9, 20e-9])
    with pytest.raises(ValueError):
        bs.cycle_averages(t, v[:-1], edges)


def test_time_constant_of_a_rise_and_a_fall():
    times = np.arange(0.0, 40e-9, 1e-9)
    for start, final in ((0.2, 0.9), (1.2, 0.9)):
        levels = final + (start - final) * np.exp(-times / 4e-9)
        assert bs.time_constant(times, levels, final) == pytest.approx(4e-9, rel=0.05)
    with pytest.raises(ValueError):
        bs.time_constant(times, np.full(times.size, 0.9), 0.9)
    with pytest.raises(ValueError):
        bs.time_constant(times, np.full(times.size, 0.5), 0.9)


def test_band_sources_step_only_the_bits_that_change():
    lines = bs.band_sources([(0.0, 3), (40e-9, 4)], 1.8)
    assert lines[0] == "vb0 b0s 0 pwl(0 1.8 4e-08 1.8 4.005e-08 0)"
    assert lines[2] == "vb2 b2s 0 pwl(0 0 4e-08 0 4.005e-08 1.8)"
    assert lines[3] == "vb3 b3s 0 pwl(0 0)"


def test_build_deck_needs_a_ring_bench_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* no control\nxring a b ring\n")
    with pytest.raises(ValueError):
        bs.build_deck(str(deck), [(0.0, 0)], 1e-9, 1.8)
    deck.write_text("* title\nvb0 b0s 0 pwl(0 0 1 0)\n.control\n.endc\n")
    with pytest.raises(ValueError):
        bs.build_deck(str(deck), [(0.0, 0)], 1e-9, 1.8)
