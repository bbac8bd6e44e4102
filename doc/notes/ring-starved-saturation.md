# ring: tuning flat over the upper half of the control window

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
