# gilbert: the switching nodes leaked the integrator (~100 uS)

**Seen:** with integ enabled and Q held 5 degrees late, the integrator's differential voltage
stopped at 12 mV instead of ramping. With the outputs forced to 1.08 V +/- 20 mV, the detector
drew 3.7 uA more from the higher output: a differential conductance of ~100 uS (about 10 kohm
across the integrator), which left the quadrature loop a DC gain near 1.

**Cause:** the tail and quad nodes of both cells dip to ~0.3 V at every crossing (rail-to-rail
inputs) and are recharged from whichever output is connected next. The charge per event is
C x (Vout - 0.3 V), so at 4 events a cycle, 800 MHz and ~30 fF of node capacitance the
detector is a switched-capacitor resistor between the outputs.

**Fix:** lvt NMOS cascodes (8/2 um, gate at ~1.3 V from a two-diode stack) between the quads and
outp/outn. The quad drains now sit at vcas - VGS whatever the outputs do; the leak fell to
0.5 uS (same forced-output test); later 16/4 um cascodes (doc/notes/integ-loop-leak.md). The
steering gain in integ was raised so that the loop's DC gain stands above the remaining leak.
