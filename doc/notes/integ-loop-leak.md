# integ: the quadrature loop stalled at a quarter of a known shift

**Seen:** quadtrim at tt after the loop-gain fix: the stage 1-2 load's 0.60 degree shift fell
quickly (time constant ~0.1 us) but settled at 0.15 degree; 74 % removed against a 75 % row.

**Cause:** finite DC gain. The integrator held vd = 63 mV with 0.15 degree of error at its
input, i.e. ~0.6 uS of leak across it: the PMOS loads (20/4 um, gds ~0.4 uS at ss) and gilbert's
output cascodes, whose sources see only ~10 kohm (the switching), so their gds is divided by
just ~3. With the trim's ~7.5 degree a volt, the loop's DC gain was ~3.

**Fix:** loads 30/6 um (gds about halved; the larger gates slow the cmg node, so the CMFB's
degeneration went to 200 kohm and its tails to W = 2.2 um to keep the output common mode within
~60 mV of vref), gilbert's cascodes 16/4 um (lower gds, more gm).
