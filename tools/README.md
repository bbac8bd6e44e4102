# tools/ — waveform measurements for the Avequad benches

`tools/meas.py` (Python 3.11, numpy only) measures ngspice transient output. A bench script uses it as

```python
sys.path.insert(0, ROOT)
from tools import meas
w = meas.read_wrdata("build/.../o.txt")
i = meas.differential(w, "v(o0p)", "v(o0n)")
f = meas.frequency(w["time"], i, t0=200e-9)
```

The deck writes its vectors with

```
set wr_singlescale
set wr_vecnames
wrdata o.txt v(o0p) v(o0n) i(vdd)
```

## Conventions
- Every function raises `ValueError` on missing, empty, non-finite, non-monotonic or garbled input
  and when there is nothing to measure (no crossing in the window, fewer than two edges, a record
  too short for the spur). None returns a default; a bench script lets the error end it non-zero.
- SI units: s, Hz, W, degrees for phase, % for duty, dBc for spurs.
- Crossings are linearly interpolated. `rise`: v steps from `<= level` to `> level`; `fall` is
  the reverse. A window `t0`, `t1` (either optional) keeps crossings with `t0 <= t <= t1`.
- Phase: `phase_lag_deg(t, a, b)` is how far b's rising crossings come after a's, in [0, 360):
  Q lagging I by a quarter period reads 90, the swapped call reads 270.

## Functions
| function | returns |
|---|---|
| `read_wrdata(path)` | dict name → array, keys as in the header (`time` first); raises on a missing file, bad header, ragged row, non-numeric or NaN field, fewer than 2 rows, time not strictly increasing |
| `crossings(t, v, level=0, edge='rise'\|'fall'\|'both', t0, t1)` | crossing times |
| `differential(w, p, n)` | `w[p] - w[n]` |
| `frequency(t, v, level, t0, t1)` | Hz, from the mean rising-edge period (first to last edge) |
| `duty_pct(t, v, level, t0, t1)` | high-time share over the whole periods (rise to rise) in the window, % |
| `phase_lag_deg(t, a, b, level, t0, t1)` | circular mean over a's whole periods of 360·(t_b − t_a,k)/(t_a,k+1 − t_a,k); a and b must agree in mean period within 1 % |
| `edge_errors(ref_edges, fb_edges)` | for each ref edge, nearest fb edge minus it (s); a tie takes the earlier fb edge |
| `tie(edges)` | edge time minus the least-squares line of edge time vs index (s); ≥ 3 edges |
| `pk_pk(x)` | max − min |
| `spur_dbc(edges, f_offset)` | 20·log10(β/2), β the peak phase deviation at f_offset (below) |
| `average_power_w(t, i_supply, vdd, t0, t1)` | vdd·\|∫i dt\|/(t1 − t0), trapezoid on the simulator's own time points |
| `worst(values, sense='max'\|'min'\|'absmax')` | the worst value; `absmax` keeps the sign |

### Spur
With f_c the carrier (from the slope of the line fit of edge time vs index), the phase of edge k
is φ_k = 2π·TIE_k·f_c. β is the magnitude of φ at f_offset, found as a least-squares fit of
`c0 + c1·k + a·cos(2π f_offset t_k) + b·sin(2π f_offset t_k)` to the edge times (the one-frequency
DFT of the phase, with the straight line fitted jointly so that removing it does not take part of
the tone; with a separate detrend the tone loses about 0.6/n² of its amplitude over n periods).
The spur is that of narrow-band PM, one sideband: 20·log10(β/2) dBc. The record must span at least
4 periods of f_offset and f_offset must be below f_c/2.

### Power
ngspice's current through a supplying voltage source (into its + node) is negative; either sign is
accepted. The window's ends are linearly interpolated. The probe is taken as garbled, and the call
raises, when the current has its minority sign over more than half the window or its minority-sign
charge exceeds 20 % of the majority-sign charge. The result is the net charge drawn times vdd, so a
short reverse glitch returns its charge; for a current of one sign this equals the time average of
vdd·|i|.

## Tests
`python3 -m pytest -q tests/test_meas.py` (under a second). Waveform files are in `tests/cases/`,
written by `tests/cases/make_cases.py`; the expected answers are derived in the tests.
