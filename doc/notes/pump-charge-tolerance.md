# Pump decks: the charge tolerance

**Seen.** At ngspice's default tolerances and a time step of 20 to 25 ps, the charge the PFD and
pump put on the filter in a cycle was off by up to about ±2 fC, which is ±8 ps of edge error at
250 µA (review S4 and S2). A hand deck (PFD, pump and filter, vctrl held at the lock point, one
edge error a cycle from −40 to +40 ps in 4 ps steps after eight settling cycles, 25 ps step) gave
local slopes over 8 ps that left the slope of the same table at a 5 ps step by 91 / 71 / 103 % at
tt / ss / ff. At a 5 ps step the table is straight. The error is the size of the step's tail in
the loop bench, of the static offsets that `lock` reads, and of half the `pump_net_charge` row.

**Cause.** ngspice accepts a time point when the charge error of each device lies within
`reltol` of its charge or `chgtol` (1e-14 C by default). The pump's switches move a few fC a
cycle, so the default `chgtol` lets a time point through whose charge is wrong by the size of the
quantity being read.

**Fix.** Every deck whose figure rests on the pump's charge takes `.options method=trap klu
chgtol=3e-17` (`TRAN_OPTIONS` in the loop bench's deck writer), with its time step unchanged:
the loop bench's pre-runs, settling run and transistor runs, the model bench's PFD decks, and the
benches `pumpq` and `cplock`. A snapshot saved at one setting is no lock at another, so the
pre-runs take the setting of the runs they start.

The settings measured on the hand deck (largest difference of the local slope from the 5 ps
table's, as a share of the mean slope, and CPU time and time points at ss against the default):

| setting | tt | ss | ff | CPU, points at ss |
|---|---|---|---|---|
| default | 91 % | 71 % | 103 % | 1.0, 1.0 |
| chgtol 1e-16 | | 12.7 % | | 1.04, 1.18 |
| chgtol 3e-17 (chosen) | 6.7 % | 5.4 % | 7.5 % | 1.42, 1.30 |
| chgtol 1e-17 | 5.0 % | 4.4 % | 9.1 % | 1.60, 1.41 |
| chgtol 1e-16, trtol 1 | 1.6 % | 1.9 % | 4.3 % | 1.89, 1.82 |
| 5 ps step | | | | 3.8, 4.7 |

chgtol 3e-17 is the cheapest setting that holds the table within 8 %. Tighter settings gain
little, since the pump's own curvature at the dn-heavy end is about 8 to 10 % (the 5 ps table's
`pump_linearity` reads 7.7 / 9.3 / 10.4 %).

**Before and after.** Figures at the default setting and at chgtol 3e-17, on the same decks:

| deck | figure | default | chgtol 3e-17 | CPU |
|---|---|---|---|---|
| model bench, PFD decks | `pump_linearity` tt / ss / ff | 89 / 68 / 98 % | 9.7 / 7.9 / 11.8 % | |
| loop bench, pre-run (65.5 ns, ss) | | | | 1.55× (1.71× points) |
| loop bench, settling run (1 µs, ss, PFD of 7fe82e1) | largest of the last 20 errors, mean | 47.73 ps, −40.32 ps | 49.26 ps, −42.71 ps | 1.80× (1.32× points) |
| `pumpq` | `pump_net_charge` tt / ss / ff | 3.84 / 3.19 / 6.74 fC | 3.47 / 3.55 / 4.72 fC | 1.45× (ss and ff) |
| `cplock` | `pump_lock_edge` tt / ss / ff | 5.26 / 4.60 / 7.55 fC | 5.81 / 5.36 / 7.07 fC | 1.41× (ss and ff) |

At the default setting `pump_net_charge` read 6.74 fC at ff, over its 5 fC, on the matched PFD.
The pump and loop figures are from hand reruns of the benches' decks and signoff sim on
698d58e and b85544d (schematic pump and PFD, extracted ring); CPU ratios are from a shared host and move by
about 10 %, the point counts do not.
