# crossings: bias current 30 to 60 % off its 10 uA at every crossing

**Seen.** The cp bench's cp_current_pct (Icp against 100 uA with the real bias) reads 31.5 % at
ss_cold, 43.3 % at ff_hot, 59.2 % at ss_rclow and 35.3 % at ff_rchigh (row cp_current at most
10 %). The same bench gives 2.8 % at tt, 7.1 % at ss and 5.9 % at ff. The gilbert bench's tail
current follows: gil_ua is 29.6 and 28.2 uA at the two cold crossings with resistors high, and
59.6 and 66.1 uA at the two hot crossings with resistors low, against 41.7 uA at tt, 45.6 at ss
and 40.6 at ff.

**Cause.** The bias core is a beta multiplier whose current goes as 1/R. Its temperature drift
was set to cancel the poly resistor's corner shift at the locked corners, which pair high
resistors with 125 C and low resistors with -40 C. At the crossings the two shifts add instead.

**Fix.** Open. The case goes back to the bias block with these figures: it needs a reference
whose drift does not rely on the pairing of resistor corner and temperature. The row cp_current
stays as it is. The pump's mismatch at ss_rclow is likely to move with it (crossings-cp-mismatch.md).
