# ring benches: operating point does not converge at some points (open)

**Seen.** ring, drift and v2i benches (schematic, real loads): at some points the DC solution
fails dynamic and true gmin stepping and source stepping, and the pseudo-transient operating
point then runs for many minutes: ring at ss at vctrl = vdd/2 (after the 0.4 V level had run),
drift at tt at the second extreme (125 C / 1.71 V), v2i's DC sweeps slow at every point. The
runs time out, so those benches gave no figure there.

**Causes found and fixed.** ib_div floated once the divider (which holds the receiving PMOS
diode) was replaced on o45 by div_dummy, which only taps that diode: the decks now add div's
diode (2/1 um) on ib_div. The decks also start the DC solution from the kicked state (.nodeset
on the taps) and set rshunt = 1e12 for the off band units' floating bottom plates.

**Still open.** With those three changes the ring at ss (vdd/2) and drift at tt (second
extreme) still fell into the pseudo-transient operating point. Not yet understood; next steps:
run the failing operating point alone with the ring's en kick released (uic from the previous
transient's end state), and check the integrator's vref node, which ngspice flags as singular.

**Later finding (loop bench at ss, scratch op runs).** The loop bench's ring sweep at ss stalls the
same way. Bisecting its deck: bias + v2i + ring alone (no tap loads) already fails dynamic and
true gmin stepping and source stepping at ss, 125 °C, and falls into the slow pseudo-transient
operating point; gmin = 1e-10, KLU, a kicked-state .nodeset and a diode on the unused ib_cp output
did not change that. At tt the same deck converges in seconds; at ff the source stepping reports a
singular node (the integrator's vref) on the way but completes. Still open: the next step is to
start these benches from an initial condition (uic with .ic on the bias core and vctrl) instead
of an operating point, and to find which node of the oscillator core leaves the homotopy at ss.
