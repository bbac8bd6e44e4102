# v2i: tuning current flat at the top of the window

**Seen.** First complementary v2i (scratch, schematic): the NMOS transconductor's drain fed a
PMOS diode directly; its current stopped rising above vctrl ~ 1.1 V (tt) and the half current
was flat over the top 0.3 V of the window (Kv ~ 0 at vdd - 0.4 V), against review D5. After the
fix below, at ss the half current still bent over at the top (22.3 -> 22.7 uA from 1.3 to
1.4 V) and the ring's code-0 frequency with it.

**Cause.** A PMOS diode drops ~1.0 V (sky130 pfet_01v8 threshold), so the NMOS drain sat at
~0.8 V while its source rose to vctrl - VGS: triode above ~1.1 V. At ss the 1:1 NMOS copies
into the half's PMOS diode (1/0.5 um, VSG ~1.3 V) ran out of VDS.

**Fix.** The NMOS transconductor's drain is folded through a PMOS cascode (gate on vss) from a
fixed source IF, so it sits at ~1.2 V; node d1 collects IF - IN + IP and the tuning current is
I0 - (IF - IN + IP). The halves' PMOS diodes are 2/0.5 um. The tuning current now rises over the
whole window at tt, ss and ff (scratch: 3.4 -> 32 uA tt, 6.0 -> 27 uA ss, 1.1 -> 37 uA ff at
the window ends); benches/v2i.sp holds the end slopes at -40, 27 and 125 C.

**Seen again (review L2).** At ss with vctrl = 0.855 V, the v2i's input diode (2/2 um) took
VSG = 1.50 V from the 10.9 uA that bias sinks, which left the bias's output device 0.21 V.

**Fix.** Input diode 8/1 um and its copies I0 and IF at L = 1 um with the same ratios.
