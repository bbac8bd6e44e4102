# Loop bench: the pump's enable moved a locked start by 46 ps

**Seen.** With the reference placed on the feedback edges with no phase error (tt, scratch copy
of the transistor run, pump and quadrature integrator enabled 2 ns before the first edge), the
edge errors went 0, 6, 8, −8, −31, −43, −46, −45 ps and took about 16 reference cycles to come
back within 8 ps. The pump's charge over the first four cycles was +4, +17, +7 and +2 fC at
errors of a few ps. Holding the quadrature integrator off changed nothing.

**Cause.** Turning `cp_en` on throws the pump's dummy node off vctrl: with the reference
following fb (no error at all), dum jumped from 0.75 V to 0.98 V and took about 40 ns to come
back, and the filter gained about 48 fC over 80 ns. Each steering toggle shares charge between
vctrl and the cascode nodes at dum's voltage (doc/notes/cp-dum-follower-slew.md). In the product
the pump is enabled microseconds before lock, so this only lengthens acquisition; in a bench that
starts in lock it is a 46 ps disturbance.

**Fix (bench).** The pre-runs and the transistor run have the pump on through the operating
point and a reference that follows fb (a bench source copying fb through the usual 100 ohm) until
3 ns before its first periodic edge. The PFD's flip-flops are held reset through the operating
point (`.ic` on their reset net): at ff one pre-run's operating point left up set, the pump drove
vctrl to 1.47 V before the first fb edge, and the preset correction wandered. The bench fails
when up or dn is still high at the start. With this start, dum stays at vctrl (tt) or
16 mV from it (ss), and vctrl moves by under 0.02 mV a cycle. A faster dum follower in cp, or an
enable that leaves dum alone, is the design fix.

**Then.** With the quadrature integrator released at 3 ns, I still fell by about 0.1 MHz a
reference cycle (its trim ramps from the centre for microseconds), and the locked stretch drifted
by 28 ps (tt). The runs now hold the integrator with its trim centred: a settled quadrature loop
also holds a constant trim, and the main loop's figures do not depend on which constant.
