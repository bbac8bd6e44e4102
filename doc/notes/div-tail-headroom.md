# div: tail current sources in triode at ss

**Seen:** operating point of the first sizing at ss (1.71 V, 125 C, schematic, real bias block):
the NMOS bias line sat at vbn = 1.05 V and the latch tails at 0.17 ... 0.25 V, so the tails ran
in triode; the divider drew 0.81 mA against 0.96 mA at tt although the bias current is 9 % higher
at ss. It still counted right, but the cell currents (and so swings and speed) followed the
clock level instead of the bias.

**Cause:** the tail unit was a plain nfet_01v8 of W = 1, L = 1 at 20 uA: about 0.3 V of overdrive
on top of a high threshold, too much for a four-high stack (tail, clock, select, data) at 1.71 V.
The clock level (vdd - 0.65 V) and the select level (vdd - 0.4 V) also sat lower than needed.

**Fix:** tail unit W = 4, L = 0.5 per 20 uA (overdrive near 0.1 V; the diode, every tail and the
dummy's diode scaled alike); clock high at vdd - 0.5 V, select high at vdd - 0.3 V, clock-buffer
input high at vdd - 0.45 V. At ss the latch tails now sit at 0.23 V and the divider draws
1.02 mA (op); all N count right at ss up to the 1.3 GHz grid top.
