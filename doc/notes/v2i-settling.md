# v2i: slow tuning path (pole inside the PLL's bandwidth region)

**Seen.** Scratch transient with a vctrl step 0.4 -> 1.4 V at tt: the ring frequency took
~10 ns to settle up and > 10 ns down (time constant ~4-5 ns). The main loop's crossover is
4 MHz; a pole near 30 MHz costs ~8 degrees of phase margin there.

**Cause.** The ring's PMOS starved sources were 32/0.5 um each (4 a half, ~0.6 pF on vbp*),
driven by a 2/0.5 um diode at 1 x the half current (g_m ~ 0.12 mS).

**Fix.** Ring PMOS sources 16/0.5 um; the half's PMOS diode carries twice the half current
(copies of it and of itr drawn x 2), and feeds the NMOS diode through a 1/2 copy. Time
constant ~1.5 ns up (settled in ~5 ns); the downward step is still slower near the bottom of the
window, where the currents are small. The loop model takes the v2i pole from this figure.
