# div: AND gate pulled the wrong output in its select-0 branch

**Seen:** first tt schematic run of the divider, N = 8 at 800 MHz (scratch deck): fb had two
rising edges every 6 input cycles (counts 2, 4, 2, 4 ...) instead of one every 8.

**Cause:** in `div_and` (q = s & d), the select transistor of the s = 0 branch had its drain on
`qn`. Pulling `qn` low makes q = 1, so the gate computed s ? d : 1. Y = A & B became ~A | B and
Z = ~A & B became A | B: F fired and P toggled in the wrong states. Read off a dump of the state
(A, B, P, F) at each clock edge against the next-state equations.

**Fix:** the s = 0 branch pulls `qp` low (q = 0), as the constant-0 input of the F mux latch
already did. After the fix every N = 5...8 counted right at tt up to 1.6 GHz (scratch deck).
