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

**Split starved sources.** When the schematic split each starved source into a fast device on
its half's line and a slow device on vbps or vbns, the drawing kept every source comb (12
fingers, same diffusion and columns) and split only its gate bar: the 4 outer fingers are on the
fast line and the 8 inner ones on the slow line. The slow bars of both halves are joined on met1
across the stage's centre. vbps leaves row A upward on met2 from the centre, and vbns leaves row D
on met3 from the b half's slow bar, to the right of the on output's riser. The fast vbp now runs
on met3 along row A and the fast vbn on met2 over the vss bus. vbps (met2) and vbns (met1) are
closed rings between the vbn and vbp lines, so the block grew from 12 065 to 12 688 µm². LVS
matches 238 devices and 21 ports (222 and 19 before). Magic writes the same 374 transistors and
120 MIM units, which merge into 150 devices (134 before), and 595 wire capacitors of 1190 fF in
all (542 of 1070 fF). The whole increase is on the bias lines: vbps carries 99 fF and vbns 106
fF, while vbp12 and vbp34 fell from 40.8 to 32.7 fF and vbn12 and vbn34 from 40.0 to 36.2 fF.
The ring nodes carry 34.7 to 43.2 fF (34.6 to 43.1 fF before, 0.07 fF more on each), with the
same 4.4 to 4.7 fF to their complements, and the starved source nodes 14.0 to 14.2 fF and 9.0 to
9.1 fF (13.9 to 14.1 fF and 9.0 fF). These are per-net sums of `signoff extract
signoff/ring.toml ring` on both drawings. `signoff run signoff/ring.toml` on the new drawing
ended in SIGNOFF PASS with row drawn_ring_top at 1081 / 892 / 1295 MHz (tt / ss / ff), with the
split tuning path's v2i feeding the sources.

The ring bench of `signoff/avequad.toml` was run at ss and ff (`signoff sim`, `--samples 0`) on
this extraction and, for comparison, on the earlier drawing's extraction with 8 of each source's
12 fingers moved onto vbps or vbns in its netlist. Slot by slot the two agree within 0.5 % at ss
and 1.1 % at ff (range_high 1285 against 1297 MHz at ff, range_low 333.3 against 332.5 MHz). At
ss the run on this drawing stopped at code 15 with vctrl at 0.63 V, near 290 MHz, where the
comparison run measured 290.0 MHz. That is the slot limit of the design note "Ring bench slot at
ss, 1.71 V, −40 °C", not a change in the ring's speed.
