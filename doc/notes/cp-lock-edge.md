# Pump: the lock edge kicked vctrl by 44 to 78 fC

**Seen.** While `lock` is low the pump keeps 7 of its 10 output fingers off vctrl (review TP1 of
the tuning-path split). The fingers were switched at their gates: transmission gates joined the
7 sources' and cascodes' gate lines to the mirrors' lines when `lock` rose, and weak pull-offs
held them at the rails before. When `lock` rose, the charge of those gates was shared onto the
mirrors' live lines, both currents collapsed for 10 to 30 ns and recovered unequally. Driven by
the pfd at zero edge error with vctrl at vdd/2, the pump put 66, 44 and 78 fC of net charge into
vctrl over the ten reference cycles after the edge at tt, ss and ff (the cplock bench's deck on
the former cp, run by hand on the schematic). At 100 uA that is a phase kick of 0.4 to 0.8 ns,
four to eight times the loop bench's step, each time the loop declares lock.

**Cause.** A gate line is a high-impedance node (the references run at 10 uA), and the 7 fingers'
gate capacitance is several times that of the always-on fingers.

**Fix.** The 7 fingers' gates stay on the bias lines, and the switching moves to their drains
below the cascodes: a PMOS switch (16/0.15 um, gate lockb) joins the 7 up sources to their
cascodes in lock, an NMOS switch (6/0.15 um, gate lock) the 7 down sources to theirs. While lock
is low, transmission gates take the 7 up and the 7 down sources to `dum`, where their currents
cancel and the follower carries only their mismatch. Switching at the cascodes' drains instead
(a first try) doubled the capacitance on the steering nodes pc and nc and raised the net charge
at zero error (pumpq) to 3.4, 3.2 and 6.8 fC, past its 5 fC row at ff; below the cascodes the
steering nodes keep their capacitance.

**Figures** (schematic, `signoff sim signoff/avequad.toml B --corner C --samples 0`):

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| cplock_edge_fc, gates switched (before) | ≤ 20 fC | 66.1 | 44.2 | 78.2 |
| cplock_edge_fc, sources switched (after) | ≤ 20 fC | 4.6 | 7.0 | 3.2 |
| pump_net_fc before (CI run of 8d749a9) | ≤ 5 fC | 1.19 | 1.74 | 2.12 |
| pump_net_fc after | ≤ 5 fC | 1.46 | 2.28 | 2.17 |
| cp_ratio_pct before / after | ≤ 3 % | 0.92 / 1.35 | 0.88 / 1.42 | 1.48 / 2.41 |

While lock is low the pump's net charge at zero error reads -1.9 fC a cycle at tt (the 7
fingers' mismatch shifts dum), against -0.7 fC before; the band search and acquisition do not
depend on it. The new row `pump_lock_edge` (cplock bench) holds the edge at 20 fC, a 200 ps
kick at 100 uA.
