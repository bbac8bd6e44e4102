# crossings: preset misses vdd/2 at ss_cold and leaks at ff_hot

**Seen.** At ss_cold the preset bench stops with "a preset net ends outside 5 mV of vdd/2" and
gives no figure. The copy started from vdd ends 4.5 mV (vctrl) and 6.0 mV (C1 node) from vdd/2
at 1.79 us, and the copy started from 0 V ends 0.9 and 1.1 mV from it. At ff_hot the lpf draws
198.5 nA with preset low (row preset_off at most 100 nA). The other crossings give 7.4 nA and
0.014 nA.

**Cause.** At ss_cold the divider either settles too slowly from vdd or sits off vdd/2. The
bench does not print enough to tell the two apart. At ff_hot the leakage comes from fast
transistors at 125 C, a pairing that none of the locked corners holds (ff is at -40 C).

**Fix.** Open. Both cases go back to the lpf with these figures, and the rows stay as they are.
