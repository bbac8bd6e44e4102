# Loop: a static phase offset of 107 ps (open)

**Seen.** The loop bench's settling run at tt (transistor PFD, pump, filter, bias; behavioural
oscillator and divider) pulled in from a 1 ns error in about 12 reference cycles, then settled at
fb 107 ps behind the reference with vctrl steady: `lock_err_ps` 107 against 50.

**Cause (measured, scratch deck: PFD + pump with ref and fb aligned, vctrl held at 0.88 V).** At
zero edge error the pump nets −12 fC a reference cycle (dn-heavy); the zero-charge point lies at
fb about 115 ps late, which is the offset. The net current during the 0.48 ns reset pulse shows a
−98 µA spike as the pulse starts and a −88 µA spike as it ends: the NMOS output switch conducts
once dn passes about 0.7 V, the PMOS one only once upb falls below about 0.38 V (its source sits
near vctrl), so on full-swing gates the NMOS switch is on earlier and longer. The up current then
builds up over about 200 ps. Narrowing the PMOS switches (12 → 6 → 3 µm) moved nothing.

**Narrowed down (scratch decks, tt, after the CI run).** The −12 fC a cycle does not move with
the reset pulse (0.40, 0.48 and 0.68 ns with buf_1, clkdlybuf4s18_1 and clkdlybuf4s50_1 in the
reset path), with the PMOS switch width (12, 6, 3 µm), with the NMOS switch width (1.5, 3, 6 µm),
or with an ideal dum = vctrl follower in place of the pump's amplifier: it is a fixed charge at the
pulse edges. Driven by four ideal aligned pulses (480 ps, 50 ps edges) instead of the PFD, the pump
nets −0.06 fC a cycle. The offset therefore comes from the PFD's output edges (their timing and
shape at the two switches' thresholds), not from the pump.

**Fix (not done yet).** Rework the PFD's four output drivers so that the PMOS output switch (gate upb)
and the NMOS one (gate dn) start and stop conducting at the same instants, each steering pair
make-before-break; then check the pump's net charge at zero error from the real PFD over the
window and corners (a pfd/cp bench row), and the `loop_sign` and `lock` rows.
