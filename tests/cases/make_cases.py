"""Write the waveform files of tests/cases/ in ngspice wrdata format.

Format as written by ngspice with `set wr_singlescale` and `set wr_vecnames`:
a header of vector names, then rows of '% .8e' fields.  Run from anywhere:
    python3 tests/cases/make_cases.py
The expected answers are in tests/test_meas.py, derived from the numbers here.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, names, cols):
    rows = np.column_stack(cols)
    with open(os.path.join(HERE, name), "w", encoding="ascii") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for r in rows:
            fh.write("".join(f"{x: .8e} " for x in r) + "\n")


def raw(name, text):
    with open(os.path.join(HERE, name), "w", encoding="ascii") as fh:
        fh.write(text)


def iq_800mhz():
    """I and Q of an 800 MHz ring, Q lagging I by 90 deg, 8 cycles, on a
    non-uniform grid (40 points a cycle, step varying by +-30 %)."""
    f = 800e6
    n = 8 * 40
    u = np.arange(n + 1) / 40.0 / f
    t = u + 0.3 * np.sin(np.arange(n + 1) * 1.7) / 40.0 / f / 2.0
    t[0], t[-1] = 0.0, u[-1]
    ph = 2 * np.pi * f * t
    vm, va = 0.9, 0.85
    write("iq_800mhz.txt", ["time", "v(o0p)", "v(o0n)", "v(o90p)", "v(o90n)"],
          [t, vm + va * np.sin(ph), vm - va * np.sin(ph),
           vm + va * np.sin(ph - np.pi / 2), vm - va * np.sin(ph - np.pi / 2)])


def square_duty30():
    """0 to 1.8 V clock, period 1.25 ns, 50 ps linear edges, high (above
    0.9 V) for 30 % of the period; rising mid-edge at k*1.25 ns + 0.1 ns.
    Only the corner points of each edge, as a simulator's breakpoints."""
    per, tr, hi = 1.25e-9, 50e-12, 0.3 * 1.25e-9
    t, v = [0.0], [0.0]
    for k in range(6):
        r = k * per + 0.1e-9
        for tt, vv in ((r - tr / 2, 0.0), (r + tr / 2, 1.8),
                       (r + hi - tr / 2, 1.8), (r + hi + tr / 2, 0.0)):
            t.append(tt)
            v.append(vv)
    t.append(6 * per + 0.05e-9)
    v.append(0.0)
    write("square_duty30.txt", ["time", "v(out)"], [np.array(t), np.array(v)])


def supply_2ma():
    """Supply current of ngspice's vdd source (negative: it supplies):
    -2 mA plus a -8 mA triangular spike of 100 ps base every 1.25 ns, over
    10 ns.  Mean current 2.32 mA; at 1.8 V, 4.176 mW."""
    t, i = [0.0], [-2e-3]
    for k in range(8):
        c = 0.625e-9 + k * 1.25e-9
        t += [c - 50e-12, c, c + 50e-12]
        i += [-2e-3, -10e-3, -2e-3]
    t.append(10e-9)
    i.append(-2e-3)
    write("supply_2ma.txt", ["time", "i(vdd)"], [np.array(t), np.array(i)])


def garbled():
    head = " time            v(out)          \n"
    ok = [" 0.00000000e+00  0.00000000e+00 \n",
          " 1.00000000e-12  1.00000000e-01 \n",
          " 2.00000000e-12  2.00000000e-01 \n",
          " 3.00000000e-12  3.00000000e-01 \n"]
    raw("ragged.txt", head + ok[0] + ok[1] + " 2.00000000e-12\n" + ok[3])
    raw("nan.txt", head + ok[0] + ok[1] + " 2.00000000e-12  nan \n" + ok[3])
    raw("time_back.txt", head + ok[0] + ok[2] + ok[1] + ok[3])
    raw("time_repeat.txt", head + ok[0] + ok[1] + ok[1] + ok[3])
    raw("extra_column.txt", head + "".join(r[:-1] + " 1.0\n" for r in ok))
    raw("no_header.txt", "".join(ok))
    raw("text_field.txt", head + ok[0] + ok[1]
        + " 2.00000000e-12  2.0000000ee-01 \n" + ok[3])
    raw("header_only.txt", head)
    raw("empty.txt", "")


if __name__ == "__main__":
    iq_800mhz()
    square_duty30()
    supply_2ma()
    garbled()
