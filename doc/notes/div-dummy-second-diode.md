# div_dummy: its own ib diode would have halved the divider's bias

**Seen:** the first div_dummy had its own diode-connected PMOS on `ib`, like a separate
receiving block. The top netlist ties div_dummy's `ib` to the same net as div's (`ib_div`,
one 10 uA sink of the bias block).

**Cause:** two equal diodes on one 10 uA sink share it: each would carry 5 uA, and every tail
in div (and in the dummy) would run at half its current. The divider loses speed (its fmax) and
the dummy no longer loads o135 as div's input pair loads o45.

**Fix:** div_dummy has no diode. Its `ib` only drives the gate of a 1:1 PMOS mirror (a tap of
div's diode) into its own NMOS diode at div's current density, so its input pair runs at the
same 50 uA as div's. The div bench hangs div_dummy on the same `ib_div` net as div.
