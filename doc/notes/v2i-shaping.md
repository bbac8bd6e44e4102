# v2i: tuning current shaped against the ring's curve (review L2)

**Seen.** With the ring's starved switches widened (ring-starved-saturation.md), the upper half of
the window still gained only 0.39 of the lower half at ss. The v2i itself gave a concave current
(upper half 0.67 of the lower half's step at tt, ss and ff): the lvt NMOS transconductor
conducted from 0.45 V, so both transconductors added in the middle of the window.

**Fix.** The NMOS transconductor is a standard-Vt device, RP is raised to about 37 kohm, and a
second NMOS transconductor (mn2, RN2 about 28 kohm) has 1.4 x ib forced into its source resistor,
so it starts near vctrl = 1.0 V and steepens only the top of the window. The current's upper to
lower half step is then about 1.3 at tt, 1.1 at ss and 1.5 at ff (scratch DC), and the ring's half
ratio is 0.65 or more at every corner (ring bench).

**Trade-off.** The ring's gain per uA is about twice as high at ff as at ss. More gain in the lower
half moves the 800 MHz lock point at ss away from the window bottom but raises kv_800 at ff
(row <= 450 MHz/V). Attempts (ring bench):
- RN 26, RP 80 um long, no mn2: ss half ratio 0.67, ss top 1040 MHz, kv_800 ff 380 MHz/V.
- RP 60, floor 0.2 x ib lower: the ss 800 MHz point fell in band 1 at 12.1 % (row >= 12.5).
- RP 45: ss half ratio 0.52.
- mn2 added, RP 40 um: ss half ratio 0.67, kv_800 ff 415, drift_margin at ss -0.002 V.
- Floor 0.25 x ib lower (I0 = 9.65 x ib): drift_margin at ss +0.15 V, pos_800 at ss 16 %, but
  kv_800 at ff 441 MHz/V.
- RN 26 -> 28 um: kv_800 at ff 420 MHz/V, pos_800 at ss 16.3 %, half ratio 0.65 at ss. Kept.
The 800 MHz point at ss lies 16 to 44 % into the window, depending on where band 2 falls against
800 MHz: band steps near code 0 are about 10 % against a lower-half reach of about 13 %.
