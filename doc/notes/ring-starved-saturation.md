# ring: tuning flat over the upper half of the control window (review L2)

**Seen.** Ring bench (schematic, real tap loads), starved switches 4/2 um and sources
16/0.5 um (PMOS) and 8/0.5 um (NMOS): the gain over the upper half of the window was 17-47 MHz/V
at tt and 9-24 MHz/V at ss against 150-350 MHz/V over the lower half; code 0 topped out at
869 MHz at ss (plan: >= 880), and the 800 MHz point at ss fell beyond the top of its band
(pos_800_pct = 136 %).

**Cause.** Above a half current of ~20 uA the starved switches and their sources ran out of
headroom in series (both near triode at the top of the swing): extra tuning current no longer
reached the node.

**Fix (first step).** Starved switches 6/3 um, sources 24/0.5 and 12/0.5 um (24 x the half
current). Scratch, ss, code 0: 777 / 951 / 975 MHz at 0.4 / vdd/2 / vdd - 0.4 V (before:
711 / 868 / 897 in the same scratch set-up). The upper half still tunes less than the lower
half; see the ring bench's per-band table for the current figures. A further step would shape
the v2i so that its slope rises toward the top of the window (larger 1/RN, smaller 1/RP).

**Side effect, open.** The wider starved path also raised the bottom of the range at ff:
code 15 at 0.4 V reads 481 MHz (ring bench, ff; plan: <= 455 MHz, locked row <= 500 MHz met),
the 500 MHz lock point at ff sits at 5.7 % of the window (plan: inside 12.5 ... 87.5 %), and the
gain at the 800 MHz point at ff is 421 MHz/V. Next step: larger band units (about 2.4 x 2.4 um)
and a v2i with less current at the bottom of the window at ff (I0 - IF margin), then re-centre.

**Seen again (review L2).** After the first step, the loop bench's band 5 at tt gained 484, 246,
76 and 33 MHz/V over the four quarters of the window, and at ff every band's upper half gained
0.2 to 0.4 of its lower half. At ss, vctrl = 0.855 V, the v2i's half diode (2/0.5 um) sat at
VSG = 1.45 V and the ring's code 0 rose only 870 -> 958 -> 967 MHz over the last three quarters.

**Cause.** Two limits in series. The starved sources ran at about 0.6 V of overdrive, so at the
top of the window they left the switches little headroom. The 6/3 um starved switches, as wide
as the fast inverter, then capped the starved branch's current near their own saturation
current, so more tuning current no longer shortened the edge. The v2i's own curve was also
concave (upper half 0.67 of the lower half's current step at every corner).

**Attempts (ring bench figures unless marked scratch).**
- Sources 48/0.3 and 24/0.3 um with diodes 4/0.3 and 1/0.3 um: ss top 967 -> 1080 MHz (scratch),
  upper to lower half 0.28. Headroom alone does not flatten the curve: twice these widths gave the
  same 0.28 (scratch), so it stayed at this size.
- Fast inverter 5/2.5 um, starved switches 8/4 um: half ratio 0.39 at tt (scratch, old v2i).
- Fast inverter 4/2 um, starved switches 10/5 um: half ratio 0.39 at ss with the old v2i, 0.8
  with a convex v2i (v2i-shaping.md). Kept.
- Fast inverter 3/1.5 um, starved switches 12/6 um: half ratio 0.6 at ss, but the ss top fell to
  975 MHz and kv_800 at ff rose to 469 MHz/V (row <= 450). Dropped.

**Fix.** Fast inverter 4/2 um, starved switches 10/5 um, sources 48/0.3 and 24/0.3 um, and the
v2i of v2i-shaping.md. The ring bench now times every band at five control levels and holds the
smallest upper to lower half ratio at >= 0.5 (row kv_half_ratio).
