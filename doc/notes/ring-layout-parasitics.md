# ring: the first drawn ring ran 36 % below its bare schematic

**Seen.** The first DRC- and LVS-clean drawing of the ring reached 1012 / 835 / 1215 MHz at code 0
with vctrl at vdd - 0.4 V (bench `ring` of signoff/ring.toml, extracted, tt / ss / ff), against
1581 MHz for the bare schematic at tt. Row drawn_ring_top (800 MHz) held at ss by 4 %. Magic gave
each ring node 35 to 49 fF of wiring, of which 8.4 fF was coupling to its own complement, and
14 fF on each starved source node (the schematic had carried 10 fF and 1.5 fF).

**Cause.** In the stage, the op and on tracks ran side by side at minimum space through both
channels over the full cell width, and both input lines crossed the whole cell. The p and n
swings are opposite, so their coupling loads each node twice.

**Attempts (extracted, code 0 at vdd - 0.4 V, tt / ss / ff).**
1. First drawing: 1012 / 835 / 1215 MHz; node wiring 40.6 fF on o45p, 8.4 fF of it to o45n.
2. Channel tracks cut to the columns they serve, op and on tracks 0.48 um apart, each input
   line only as long as its half's gate riser: 1095 / 901 / 1315 MHz; 34.6 fF on o45p, 4.4 fF
   of it to o45n.

**Fix.** Attempt 2 is the drawn ring. The largest remaining parts are the link wire and the
output risers to vss (9.4 fF) and the bank's top-plate straps over the bottom plates (11.5 fF,
in parallel with the band capacitors, so it moves the band steps and not the code-0 residue).
