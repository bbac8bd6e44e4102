# v2i: tuning-path noise

The model bench put random jitter at 28.2 ps (tt), 37.9 ps (ss) and 25.3 ps (ff) against the
10 ps row. Every figure below is an estimate from .noise on bias, v2i and integ at the 800 MHz
lock point (vctrl at its lock value, the ring on a bench supply at 0 V, output the current of
one starved NMOS and one starved PMOS source on vbn34 and vbp34), referred to vctrl. Random
jitter comes from the loop model fed with that noise through Kv. It is the bench's own figure
where the bench was run, and otherwise a prediction from the bench's parameter file with only
the two ring_sphi terms changed.

## Split by source (tt, 10 MHz, nV/√Hz at vctrl)

| Source | 74d5be1 | Filter on ib, half bias x4 (b) | Core x4 (h4m) |
|---|---|---|---|
| bias block (through ib_v2i and ib_int) | 205 | 41 | 42 |
| v2i core (I0, IF, d1 and x mirrors, transconductors) | 282 | 271 | 103 |
| half bias chain (xmt, xmp, xmc, xmn) | 173 | 82 | 60 |
| trim inputs (xma, xmb) | 68 | 63 | 45 |
| integ centre current | 56 | 60 | 61 |
| bench replica source (xrepn) | 39 | 38 | 36 |
| total | 405 | 303 | 153 |

At 100 kHz the bias core dominates (786 nV/√Hz at tt, 1450 at ss). From 1 to 40 MHz the v2i's
own mirrors carry most of it. At the tt lock point the v2i's transconductance is only about
28 µA/V (vctrl 0.79 V, where IP has faded and IN has barely started), while the tuning current
is 20 µA on top of 60 to 97 µA of standing current in I0, IF and d1. Every white and flicker
source on those mirrors is divided by that small transconductance.

## Attempts

| Step | Change | rj tt / ss / ff (ps) |
|---|---|---|
| a | RC on the I0, IF and IN2 gate line (xhigh_po 140 µm, about 0.8 MΩ, MIM 16 x 16 µm to vdd, about 0.4 MHz) | 21.6 / 24.6 / 20.5 (predicted) |
| b | a, half bias chain at 4 times its current (xmt, xmp, xmc, xmn, xmb widths x 4) | 18.8 / 21.6 / 17.5 (predicted) |
| c | b, IF 80 to 50 µA and I0 96.5 to 66.5 µA | 20.0 (bench, tt), Kv 498 MHz/V, pm 46.9 deg |
| e | c, xmd2 1/1 and xmt 8/1, xmd1 and xmd1m 3/3 | 15.4 / 18.7 / 14.3 (predicted) |
| f3 | e, transconductors, RN, RP, I0, IF and the x mirrors at 3 times their current | 11.8 / 13.7 / 10.8 (predicted) |
| h4m | e at 4 times, half bias chain at 16 times, trim input 1/2 into 16/2, xmn34 5.8 µm for the same vbn34 | 11.2 / 11.5 / 10.3 (bench), pm 46.5 / 46.7 / 50.4 deg, lock 5.5 / 5.7 / 7.9 µs |

Step c moved the tuning curves. The floor current I0 - IF is a difference of two large PMOS
copies at different drain voltages, so its error changed when I0 and IF were cut, and 800 MHz
fell into band 2 with Kv at 498 MHz/V. The bandwidth then rose and the phase margin fell to
47 degrees. Any change to I0 and IF must keep the curve (vbp34 and vbn34 against vctrl) within
a few mV of the old one.

Step h4m drew about 1.3 mA more from the supply at the lock point (about 2.4 mW) and put
357 fF of transconductor gate on vctrl (88 fF before). That capacitance sits across the loop
filter's C2 (0.64 pF) and cost about 11 degrees of phase margin (46.5 degrees at tt against the
55 degree row). The model adds the v2i's input capacitance to C2, so the bench sees this. The
tuning lag fell (3.9 ns at tt, 5.0 at ss, 2.8 at ff, against 4.7, 5.8 and 3.8), because the
wider half bias diodes charge the ring's gates faster. The wider half bias diodes also have a different narrow-width threshold from the
1 µm originals: at 4 µm vbn34 came out 40 to 60 mV low, and xmn34 needs 5.8 µm (not 8) for the
same vbn34.

## Why the row is not met from the v2i alone

Even with the v2i's own devices removed, the trim inputs, integ's centre current (4 µA into
itr12 and itr34, copied 24 times into every ring source), the bias block's noise through
integ, and the bench's replica source leave about 130 nV/√Hz at ss at 10 MHz. That is close
to the whole budget for 10 ps at ss (about 165 nV/√Hz). Meeting the row needs, in addition to
the gate-line filter and the larger half bias chain:

- a v2i with a higher transconductance into a lower copy ratio (the ring's 24:1 sources make
  the lock point 15 MHz/µA sensitive), without more gate capacitance on vctrl (shorter and
  wider transconductors at the same gate area),
- integ's centre current taken from a quiet or filtered reference, or its common part cancelled
  between the halves, since only the difference of itr12 and itr34 corrects quadrature,
- a re-check of range_low, kv_half_ratio and the phase margin after each step, since the
  floor current and the copy ratios move the curves.
