"""Tests of benches/mc.py: reading the samples' figures and their spread."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mc  # noqa: E402

QUAD_LOG = """\
band 800 MHz:
error_off_deg = 0.9000
error_deg = -0.1200
pin_error_deg = 0.3000
band 500 MHz:
error_off_deg = 1.1000
error_deg = 0.2500
pin_error_deg = -0.4000
"""


def write_samples(folder, bench, texts):
    for k, text in enumerate(texts, 1):
        sample = folder / "spec" / bench / f"tt_sample_{k}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(text)


# Read figures
def test_known_log_by_band():
    figures = mc.read_figures(QUAD_LOG, ["error_deg", "pin_error_deg"])
    assert figures == {"error_deg": [-0.12, 0.25], "pin_error_deg": [0.3, -0.4]}


def test_ngspice_spacing_reads():
    text = "duty_i_pct          =  5.1e+01\nduty_i_pct = 49.5\n"
    assert mc.read_figures(text, ["duty_i_pct"]) == {"duty_i_pct": [51.0, 49.5]}


@pytest.mark.parametrize("text", [
    "error_deg = 0.1\n",                        # one band only
    "error_deg = 0.1\nerror_deg = 0.2\nerror_deg = 0.3\n",
    "error_deg = 0.1\nerror_deg = nan\n",
    "error_deg = 0.1\nerror_deg = 1.2.3\n",
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(mc.ReadError):
        mc.read_figures(text, ["error_deg"])


# Spread
def test_spread_known_answer():
    mean, sigma, worst = mc.spread([49.0, 50.0, 52.0], 50.0)
    assert mean == pytest.approx(50.333333, abs=1e-5)
    assert sigma == pytest.approx(1.527525, abs=1e-5)
    assert worst == 52.0


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_is_farthest_in_either_order(values):
    assert mc.spread(values, 0.0)[2] == -3.0


def test_worst_counts_from_the_centre():
    assert mc.spread([47.5, 51.0], 50.0)[2] == 47.5
    assert mc.spread([48.5, 52.0], 50.0)[2] == 52.0


def test_one_sample_fails():
    with pytest.raises(mc.ReadError):
        mc.spread([1.0], 0.0)


# Whole bench
def test_bench_spread_from_folders(tmp_path):
    second = QUAD_LOG.replace("-0.1200", "0.3200").replace("0.2500", "-0.0500")
    write_samples(tmp_path, "quad", [QUAD_LOG, second])
    rows = {(r["figure"], r["band"]): r for r in mc.bench_spread(str(tmp_path), "quad", 2)}
    assert rows[("error_deg", "800")]["mean"] == pytest.approx(0.1)
    assert rows[("error_deg", "800")]["worst"] == pytest.approx(0.32)
    assert rows[("error_deg", "500")]["worst"] == pytest.approx(0.25)
    assert rows[("pin_error_deg", "500")]["outside"] == 0


def test_sample_outside_its_bound_counts(tmp_path):
    bad = QUAD_LOG.replace("-0.1200", "-4.2000")
    write_samples(tmp_path, "quad", [QUAD_LOG, bad])
    rows = {(r["figure"], r["band"]): r for r in mc.bench_spread(str(tmp_path), "quad", 2)}
    assert rows[("error_deg", "800")]["outside"] == 1
    assert rows[("error_deg", "500")]["outside"] == 0


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "quad", [QUAD_LOG])
    with pytest.raises(mc.ReadError):
        mc.bench_spread(str(tmp_path), "quad", 2)


def test_missing_post_log_fails(tmp_path):
    write_samples(tmp_path, "quad", [QUAD_LOG, QUAD_LOG])
    os.remove(tmp_path / "spec" / "quad" / "tt_sample_2" / "post.log")
    with pytest.raises(mc.ReadError):
        mc.bench_spread(str(tmp_path), "quad", 2)
