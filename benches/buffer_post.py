"""Post script of the buffer bench: duty cycle of I and Q at the outbuf pins.

benches/buffer.sp writes buffer_800.txt and buffer_500.txt into $SIGNOFF_DIR (one per band:
time, v(o0p), v(o0n), v(o90p), v(o90n), v(clk_i), v(clk_q), i(vddi), i(vddq)). For each band,
over CYCLES whole periods of clk_i (rise to rise at vdd/2) that end one period before the
record does (Q's window: its first CYCLES periods from the same start):

    duty_i_pct, duty_q_pct    high-time share of clk_i and clk_q at vdd/2 (the locked rows)
    tap_duty_i_pct            the same for the tap o0 at its differential crossing (o0p = o0n),
    tap_duty_q_pct            and for o90: what the buffer should reproduce
    tap_se_duty_i_pct         o0p alone at vdd/2: what a single-ended buffer would give
    delay_skew_ps             delay of the Q buffer minus that of the I buffer, each the mean
                              over rising and falling edges from the tap's differential crossing
                              to the pin's vdd/2 crossing
and, at the 800 MHz band only:
    power_i_mw, power_q_mw    each buffer's mean supply power over the same window

The deck writes the whole 800 MHz run, band search included: the window must hold one band
only, so no period may differ from the one before by more than STEP (a band step is 3 % or
more; the slow drift while the integrator's common mode settles is well under 1 % a cycle).
Band order in the output: 800 first, then 500. vdd is taken from $SIGNOFF_VDD. The script exits
non-zero (an uncaught ValueError or KeyError) when a file or vector is missing or garbled, or a
window holds fewer than CYCLES periods.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import meas  # noqa: E402

CYCLES = 40
STEP = 0.01   # largest change from one clk_i period to the next inside the window
BANDS = ("800", "500")
VECTORS = ("v(o0p)", "v(o0n)", "v(o90p)", "v(o90n)", "v(clk_i)", "v(clk_q)",
           "i(vddi)", "i(vddq)")


def _delay_s(t, tap, pin, level, t0, t1, period):
    """Mean delay from the tap's crossings of 0 in [t0, t1] to the pin's next crossing of level
    in the same sense, rising and falling edges alike (so the buffer's own duty error does not
    enter). Each delay must be shorter than a period."""
    d = []
    for edge in ("rise", "fall"):
        a = meas.crossings(t, tap, 0.0, edge, t0, t1)
        b = meas.crossings(t, pin, level, edge, t0)
        k = np.searchsorted(b, a, side="left")
        if np.any(k >= b.size):
            raise ValueError(f"delay: a tap {edge} has no pin {edge} after it")
        dd = b[k] - a
        if np.any(dd >= period):
            raise ValueError(f"delay: a pin {edge} comes a period or more after its tap {edge}")
        d.append(float(np.mean(dd)))
    return 0.5 * (d[0] + d[1])


def measure_band(path, vdd, cycles=CYCLES):
    """Figures of one band's waveform file (see the module text), as a dict."""
    w = meas.read_wrdata(path)
    for name in VECTORS:
        if name not in w:
            raise ValueError(f"{path}: vector {name} missing")
    t = w["time"]
    half = 0.5 * vdd
    r = meas.crossings(t, w["v(clk_i)"], half, "rise")
    # the last `cycles` whole periods but one, so that Q (a quarter period later) and the delays
    # have a period of record after the window
    if r.size < cycles + 2:
        raise ValueError(f"{path}: {r.size - 1} whole clk_i periods, need {cycles + 1}")
    t0, t1 = r[-cycles - 2], r[-2]
    periods = np.diff(r[-cycles - 2:-1])
    step = float(np.max(np.abs(periods[1:] / periods[:-1] - 1)))
    if step > STEP:
        raise ValueError(f"{path}: a clk_i period in the window steps by {100 * step:.2f} % "
                         f"(band switch inside it)")
    i_tap = meas.differential(w, "v(o0p)", "v(o0n)")
    q_tap = meas.differential(w, "v(o90p)", "v(o90n)")
    out = {
        "duty_i_pct": meas.duty_pct(t, w["v(clk_i)"], half, t0, t1),
        # Q's window starts at its own first rise inside I's window and spans as many periods
        "duty_q_pct": _duty_n(t, w["v(clk_q)"], half, t0, cycles),
        "tap_duty_i_pct": meas.duty_pct(t, i_tap, 0.0, t0, t1),
        "tap_duty_q_pct": _duty_n(t, q_tap, 0.0, t0, cycles),
        "tap_se_duty_i_pct": meas.duty_pct(t, w["v(o0p)"], half, t0, t1),
    }
    period = (t1 - t0) / cycles
    di = _delay_s(t, i_tap, w["v(clk_i)"], half, t0, t1 - period, period)
    dq = _delay_s(t, q_tap, w["v(clk_q)"], half, t0, t1 - period, period)
    out["delay_skew_ps"] = (dq - di) * 1e12
    out["power_i_mw"] = mean_power_w(t, w["i(vddi)"], vdd, t0, t1) * 1e3
    out["power_q_mw"] = mean_power_w(t, w["i(vddq)"], vdd, t0, t1) * 1e3
    return out


def mean_power_w(t, i, vdd, t0, t1):
    """vdd times the net charge drawn over [t0, t1] (trapezoid, ends interpolated), over the
    window's length. The buffer's supply current changes sign for part of each cycle (the taps
    push charge into vdd through the PMOS gate capacitances), so tools.meas.average_power_w,
    which takes such a probe as garbled, is not used; the net charge is the energy drawn. The
    current must be drawn on the whole (ngspice: negative into the source's + node)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"power window [{t0:g}, {t1:g}] s outside the data")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    q = float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))
    if not q < 0:
        raise ValueError(f"power: net supply charge {q:g} C is not drawn from the source")
    return vdd * -q / (t1 - t0)


def _duty_n(t, v, level, t0, cycles):
    """Duty over the first `cycles` whole periods of v that start at or after t0."""
    r = meas.crossings(t, v, level, "rise", t0)
    if r.size < cycles + 1:
        raise ValueError(f"{r.size - 1} whole periods after t0, need {cycles}")
    return meas.duty_pct(t, v, level, r[0], r[cycles])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = []
    for band in BANDS:
        f = measure_band(os.path.join(folder, f"buffer_{band}.txt"), vdd)
        for name in ("duty_i_pct", "duty_q_pct", "tap_duty_i_pct", "tap_duty_q_pct",
                     "tap_se_duty_i_pct", "delay_skew_ps"):
            lines.append(f"{name} = {f[name]:.4f}")
        if band == "800":
            lines.append(f"power_i_mw = {f['power_i_mw']:.4f}")
            lines.append(f"power_q_mw = {f['power_q_mw']:.4f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
