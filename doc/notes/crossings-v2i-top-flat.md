# crossings: v2i tuning current flat at the top of the window at ff_rchigh

**Seen.** At ff_rchigh the v2i bench prints v2i_slope_min_ua_per_v = 0 (row tuning_monotonic at
least 1 uA/V). At -40 C both replicas read the same current at vdd - 0.44 V and at vdd - 0.4 V
(783.68 uA for the NMOS replica, 638.16 uA for the PMOS replica). At 27 and 125 C the top slopes
are 195 to 359 uA/V. The other three crossings give at least 42 uA/V.

**Cause.** The tuning current stops rising at a fixed value over the top 40 mV of the window, so
it has reached a limit in the folded transconductor (doc/notes/v2i-headroom.md) with fast
transistors, high resistors and -40 C. This was read from the printed currents and was not
traced further.

**Fix.** Open. The case goes back to v2i with these figures, and the row stays as it is.
