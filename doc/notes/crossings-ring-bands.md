# crossings: ring bands out of order at ss_cold, no 500 MHz at ff_hot

**Seen.** At ss_cold the ring bench gave no figures. ring_post stopped with "codes 7 and 8: band
8 is not the slower one", because at vctrl = 0.4 V code 8 runs at 415.5 MHz and code 7 at 408.4
MHz. Their order is right at vdd/2 (477.7 against 515.9 MHz) and at vdd - 0.4 V (505.4 against
544.0 MHz). At ff_hot, code 15 at 0.4 V runs at 533.3 MHz (row range_low at most 500 MHz), and
the 500 MHz lock point lies at -21 % of the control window (row lock_500_inside from 12.5 to
87.5 %). The quad bench agrees: its 500 MHz band at ff_hot is code 15 at 612 MHz.

**Cause.** At ss_cold the step between codes 7 and 8, where all four band bits change, turns
negative at the bottom of the window. At ff_hot the slowest band's bottom rises with fast
transistors at 125 C and 1.71 V, a pairing that none of the locked corners holds (ff is at
-40 C and 1.89 V). Neither was traced further than the printed frequencies.

**Fix.** Open. Both cases go back to the ring with these figures. The rows and ring_post's band
order check stay as they are.
