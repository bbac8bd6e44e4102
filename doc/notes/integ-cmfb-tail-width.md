# integ: common-mode feedback settled 0.3 V low

**Seen:** first DC operating point: outputs at 0.72 V (tt) against a 1.0 V reference; a sweep of
the forced output common mode showed the loads delivering 7.6 uA at the reference where the
detector sinks 9.4 uA a side.

**Cause:** two things. (1) The CMFB tails were W/L = 1/1 copies of a 4/1 unit: the narrow-width
shift cost them 18 % of their current, so the chain from the CMFB pairs to the load diode ran
short of the detector's current. (2) Heavy degeneration (400 kohm) left the CMFB only ~6 uS of
load current a volt, so the shortfall became a 0.3 V offset; at that level the sense pairs'
tails went into triode and the regular-Vt pairs ran out of headroom.

**Fix:** tails W/L = 2/2, lvt sense pairs, degeneration cut to ~95 kohm (~20 uS a volt on each
output, CM loop still crossing below the load-gate pole), vref raised to 0.6 vdd for the
detector's cascodes. Output common mode now 1.13 to 1.15 V at tt against 1.08 V.
