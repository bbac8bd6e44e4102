# Loop bench: the transistor run started 2.5 % fast

**Seen.** Started from the vctrl that the loop bench's own sweep gave for 800 MHz (tt), the whole
transistor loop ran at about 818 MHz in its first cycles: the edge error went −2, −219, −431 ps …
and the ten cycles ended 1.4 ns off.

**Cause.** The sweep holds the quadrature integrator shorted (trim centred), but the transistor
run had quad_en high from t = 0: the integrator's operating point with infinite DC gain sits at a
rail, so the trim started at full steering and the ring ran fast until it came back.

**Fix.** As in the logic's sequence (acquisition, step 4), the transistor run raises quad_en with
cp_en, so the integrator starts centred, as in the sweep.
