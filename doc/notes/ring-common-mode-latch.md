# ring: common-mode latch state stable (review D4)

**Seen.** Scratch runs started from the common-mode latch state (p = n at every tap,
alternating low/high around the ring) with no kick: with the fast inverter 8/4 um, starved
4/2 um and a cross-coupled inverter pair of 4/2 um (and also 6/1, 2/3 and 4/4 um) the ring stayed
in that state for 30 ns at tt and ss (a 1 mV seed decayed). An earlier sizing with pair 4/2 um
against a 6/3 um fast inverter escaped only after ~10-15 ns, too slowly to trust. Pairs of
6/6 um and 8/8 um escaped within 1-2 ns, but stopped the ring (a static differential latch) at
ss, code 15, with a small tuning current.

**Cause.** In that state each stage's outputs sit near a rail, held by the main inverter's
device in triode; the pair regenerates only if its transconductance beats that conductance.
The all-high stage (main PMOS in triode against the pair's NMOS) is the one that can flip, so
the pair's NMOS carries the instability; a pair strong on both sides also outholds the fast
inverter when the starved path is weak.

**Fix.** Fast inverter 6/3 um, starved 4/2 um, cross-coupled pair 5/5 um at minimum length
(NMOS as wide as the PMOS). Scratch growth rate of a 1 mV seed from the latch state: +2.2/ns at
ss, codes 0 and 15; the ring oscillates at ss code 15 at the bottom of the tuning range. The
`ringstart` bench holds this at every corner (four runs: codes 0 and 15, vctrl at both window
ends), seeded with 0.2 mV (kT/C of a node).

**Later sizing (reviews L2, L7).** Fast inverter 4/2 um, starved switches 10/5 um, pair still
5/5 um. The `ringstart` bench still leaves the latch state at every corner (swing 1.81, 1.72 and
1.91 V at tt, ss and ff).
