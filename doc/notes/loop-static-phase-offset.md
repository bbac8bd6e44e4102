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

**Fix (not done yet).** Make the two output switches conduct over the same window: drive each
steering pair with its own matched, make-before-break complementary edges and centre the PMOS
switch's gate swing on its threshold (or a low-swing driver), then check the net charge at zero
error over the window and corners; the `loop_sign` row and the pfd/cp benches keep it.
