# lpf: preset top and bottom levels 20 mV off their targets at ss and ff (open)

**Seen.** With preset_top and preset_bottom added, the preset bench reads the top level at
1.3302 V (target 1.31 V) at ss and 1.4697 V (target 1.49 V) at ff, and the bottom level at
0.3804 V and 0.4187 V (target 0.4 V): 20.2 and 19.6 mV at ss, 20.3 and 18.7 mV at ff, against a 5 mV
row. At tt the first cut also read 2.4 mV low at the top and 2.1 mV high at the bottom.

**Cause.** The taps are fixed fractions of vdd (7/9 and 2/9 of the string), which equal vdd - 0.4 V
and 0.4 V only at 1.8 V. A level a fixed 0.4 V from a rail needs a voltage reference, which no
divider of kit resistors gives. The tt offset came from the two end switches (about 52 Ohm each),
which lengthen the string and pull both taps toward the middle.

**Fix.** tt: the two end units are shorter by the switch resistance (l = 3.96 instead of 4.07 um);
the levels now read 0.02 mV (top) and 0.27 mV (bottom) off at tt. ss and ff: open. Either the
targets become the fractions 7/9 and 2/9 of vdd, which is the specification owner's decision, or
the levels need a reference (bandgap and buffer), which is an architecture change for review.
In frequency the 20 mV is small: the upper half of the window gains 14 to 81 MHz/V, under 0.2 %
of the count at the top.
