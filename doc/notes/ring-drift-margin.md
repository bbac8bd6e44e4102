# ring: band chosen cold no longer reaches its target hot (drift_margin)

**Seen.** Drift bench, CI run of 5a208bb: drift_margin -2.7, -2.1 and -1.9 V at tt, ss and ff
(row >= 0). After the flattened tuning curve (reviews L2, L7) it reads +0.05 V at tt and +0.15 V
at ss, and -0.38 V at ff: the 500 MHz band chosen at -40 C / 1.89 V (code 15) needs vctrl =
0.03 V at 125 C / 1.71 V, and the 800 MHz band (code 6) needs 0.34 V.

**Cause.** At ff the tuning current at the bottom of the window rises from 22 uA at -40 C / 1.89 V
to 37 uA at 125 C / 1.71 V (scratch DC, half current at vctrl = 0.4 V). The v2i's ib rises from
8.6 to 12.8 uA between the two (the bias core's current grows with temperature at ff), and the
floor of the tuning current, I0 - IF = 1.65 x ib, grows with it; IP and IN at 0.4 V barely move
(6.8 -> 7.1 uA and < 0.5 uA). The ring then runs faster hot than cold in the same band, by more
than the lower half of the window can take back. At tt and ss the same drift stays inside the
window.

**Attempts (v2i variants of v2i-shaping.md, drift bench).**
- RN 26, RP 80 um, no mn2: -0.018 V at ss, +0.045 V at tt.
- RP 60 um: +0.11 V at ss.
- mn2 added, RP 40 um: -0.002 V at ss.
- Floor 0.25 x ib lower: +0.15 V at ss, +0.16 V at tt, -0.37 V at ff.
- RN 28 um (kept): +0.05, +0.15 and -0.38 V at tt, ss and ff.
- Aimed at ff: floor I0 - IF cut to 0.85 x ib with IF = 5 x ib, RN 31, RP 44, RN2 17 um. The
  bottom current at ff then moved 12.5 -> 19.5 uA between the extremes (was 22 -> 37 uA, scratch
  DC), but the ring runs steeper at low current: ring bench ss top 991 MHz (row >= 1000) and
  kv_800 at ff 535 MHz/V (row <= 450). Dropped.

**Next step.** Keep the floor's size but take it from a source that does not follow the bias
core's temperature drift at ff (a floor that is small moves the ring into its steep low-current
region), then re-check range_high_schematic and lock_800_inside at ss and kv_800 at ff, which
sit near their limits.
