# gilbert: detector null spreads 0.6 degree (sigma) under mismatch

**Seen:** benches/gilbert.sp at tt with 10 mismatch samples: null -1.10 ... +0.91 degree,
sigma 0.60 degree (nominal -0.003), one sample outside the +/-1 degree first set for the row.
The phase is measured at the detector's pins, so the drivers' own mismatch is not in it.

**Cause (estimate, not isolated by simulation):** the rail-to-rail crossings pull the tail and
quad nodes down to ~0.3 V and they are recharged from sp/sn at every crossing; that charge
(tens of uA on average) depends on each switch's threshold, so switch Vt mismatch leaves a DC
current difference of ~1 % of the tails between the outputs, i.e. a few tenths of a degree.

**Fix:** none yet. The mismatch row follows the plan's budget for detector offset (2 degrees,
architecture section 9); the nominal row stays at +/-1 degree. Candidates: wider switches (less
Vt spread, more tap load), or chopping I and Q polarity in the two cells.

**Seen in the loop (quad bench, tt, 3 mismatch samples, ring of 19:20):** error at the taps
with the correction off -0.50 ... -0.27 degree (sigma 0.08), after it -0.64 ... +0.67 (sigma
0.54). With this ring the taps are closer to quadrature by themselves than the detector's null
is, so the loop moves them to the detector's offset; the locked +/-4 degree row still holds.
