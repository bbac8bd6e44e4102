# ring benches: operating point did not converge at some vctrl

**Seen.** ring, drift and v2i benches (schematic, real loads): at some control voltages the DC
solution failed dynamic and true gmin stepping and source stepping, and the pseudo-transient
operating point ran for many minutes (ring at ss, vdd/2; drift at tt, second extreme; v2i DC
sweeps at every point), so the runs timed out. It began when o45's load became div_dummy.

**Cause.** Two floating nets: (1) the bottom plates of the band units that are switched off
(a MIM capacitor on one side, an off NMOS drain on the other); (2) ib_div, once the divider
(which holds the receiving PMOS diode) was replaced by div_dummy, which only taps that diode.

**Fix.** The decks add div's receiving diode (2/1 um) on ib_div, start the DC solution from the
kicked state (.nodeset on the taps), and set rshunt = 1e12 (1 Tohm to ground on every node).
