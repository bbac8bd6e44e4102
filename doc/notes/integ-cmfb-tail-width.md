# integ: common-mode feedback settled 0.3 V low

**Seen:** first DC operating point: outputs at 0.72 V (tt) against a 1.0 V reference; a sweep of
the forced output common mode showed the loads delivering 7.6 uA at the reference where the
detector sinks 9.4 uA a side.

**Cause:** two things. (1) The CMFB tails were W/L = 1/1 copies of a 4/1 unit: the narrow-width
shift cost them 18 % of their current, so the chain from the CMFB pairs to the load diode ran
short of the detector's current. (2) Heavy degeneration (400 kohm) left the CMFB only ~6 uS of
load current a volt, so the shortfall became a 0.3 V offset; at that level the sense pairs'
tails went into triode and the regular-Vt pairs ran out of headroom.

**Fix:** tails sized against the unit (first 2/2, now 2.2/1 um after the currents doubled),
lvt sense pairs, degeneration cut to ~95 kohm (later 200 kohm, when larger loads slowed the
load-gate node), vref raised to 0.6 vdd for the detector's cascodes. Output common mode in
scratch transients: 1.14 V tt, 1.06 V ss, 1.21 V ff against vref 1.08 / 1.03 / 1.13 V.
