# Pump: the charge table bends at the dn-heavy end at ff

**Seen.** `pump_linearity` read 15.16 % at ff (row 15 %) in `signoff sim signoff/avequad.toml
model --corner ff` on 364e4db: least-squares slope 0.2198 fC/ps, local slope 0.186 fC/ps from
−40 ps. A hand rerun of the linearity deck that run left (schematic PFD, pump and filter, 1.89 V,
−40 °C, vctrl 0.8966 V) gave the same table. The same deck was then run with the table reversed,
with each error held for five cycles (the last one read), and at a 5 ps time step, where the
charge tolerance no longer shapes the table:

| table (ff, schematic, 364e4db) | step | departure | at | local slope at −40 ps | mean slope |
|---|---|---|---|---|---|
| bench order, −40 to +40 ps | 25 ps | 15.16 % | −40 ps | 0.186 | 0.2198 |
| reversed, +40 to −40 ps | 25 ps | 11.85 % | +12 ps | 0.196 | 0.2205 |
| each error held five cycles | 25 ps | 16.43 % | +8 ps | 0.197 | 0.2200 |
| bench order | 5 ps | 12.20 % | −40 ps | 0.194 | 0.2208 |
| reversed | 5 ps | 10.07 % | −40 ps | 0.199 | 0.2211 |

The dn-heavy end stays low in every order and at both steps, so the drop follows the circuit.
The order adds about 2 points there (5 ps), and the 25 ps step adds local slopes up to about
4 points off a smooth curve, which is why the held table misses at +8 ps.

**Cause.** Two parts of the circuit bend the table, read from the 5 ps run in the bench order:

- At ff the PMOS steering pair breaks before it makes. The dummy (xmpd2) stops conducting about
  560 ps after the reference edge, the out switch (xmpo) only at about 600 ps, since the nor2_2
  behind the out gate rises slowly through its series PMOS. Meanwhile pc floats up by 0.13 V and
  is then dumped into vctrl (460 µA peak). For a negative error the dn-only interval therefore
  lasts until about 600 ps. Through it vctrl falls about 0.7 mV/ps across C2, the NMOS out
  switch's drop shrinks from 62 to 33 mV and its current sags from 269 to 177 µA (at −40 ps).
  An extra ps of dn then takes 0.183 fC at −40 ps and 0.190 fC at −36 ps, against 0.194 to
  0.204 fC over the rest of the table. This is about 7 of the 12 points.
- The width difference at the switch gates grows 1.06 ps per ps of error at −40 ps against 1.11
  to 1.18 from −16 ps up (1.04 against 1.08 at the PFD outputs). The edge that fires second is
  2 to 3 ps slower, most likely through the gates that qu and qd share. This is the other 5
  points.

Bench-only probes (25 ps step) agree: 3.6 pF added on vctrl read 10.31 % (mean slope 0.260), dum
driven from vctrl by an ideal source 8.97 %, dum held at 0.894 V 10.25 %, and 100 fF added on nc
12.44 % with the mean slope 10 % lower.

**Attempts.** Each was run by hand on the same deck, at the bench's 25 ps step and at 5 ps, and
the tightest other rows were run with `signoff sim signoff/avequad.toml BENCH --corner C` on the
changed cp.sp (schematic). No change is kept, and cp.sp is as on 364e4db.

| attempt | ff, 25 ps | ff, 5 ps | zero-error charge, ff table | other rows | CPU, 25 ps run |
|---|---|---|---|---|---|
| none (364e4db) | 15.16 % | 12.20 % | −1.69 fC | `pump_net_charge` 4.72 fC at ff | 1.4 min |
| 1a NMOS cascodes (all 18) as two fingers | 14.50 % | 12.24 % | −2.13 fC | `pump_net_charge` 5.08 fC at ff, missed | 1.1 min |
| 1b NMOS cascodes 6.5 µm wide | 13.22 % | 10.95 % | −2.96 fC | `pump_net_charge` 5.13 fC at ff, missed | 1.2 min |
| 1c NMOS cascodes 6.5 µm, two fingers | 17.20 % | | −3.24 fC | | 1.3 min |
| 2a PMOS steering gates nor2_4 (out and dummy) | 13.81 % | 8.42 % | +1.80 fC | `pump_net_charge` 5.77 fC at ff, missed; `pump_power` 0.750 mW at tt | 1.4 min |
| 2b out gate alone nor2_4 | 11.31 % | 7.92 % | +1.58 fC | `pump_net_charge` 5.12 fC at ff, missed | 1.2 min |
| 3 out gate nor2_4, dummy gate nor2_1 | 10.54 % | 7.82 % | +0.20 fC | `pump_linearity` 16.14 % at ss, missed | 1.2 min |

Attempt 1 takes drain capacitance off nc. It straightens the table little at the 5 ps step and
moves the zero-error charge toward dn. Attempt 2 gives the PMOS pair its make-before-break at
ff: the out switch then conducts at about 550 ps, pc stays within 30 mV, the dn current no
longer sags and the table is straight to 8 % at the 5 ps step. It also moves about 3.3 fC a
cycle onto the up side, which takes the window top past the 5 fC of `pump_net_charge`. Attempt 3
re-centres that charge by slowing the dummy gate. At ff it met `pump_net_charge` (3.28 fC) and at
tt `pump_net_charge` (4.69 fC, from 3.47), `pump_linearity` (7.28 %) and the model bench's other
rows as before. The pfd bench at tt met its rows (`pfd_width` 19.7 ps, from 10.0) but
`pump_power` rose from 0.74368 to 0.74441 mW. At ss the dummy then turns off 76 ps after the out
switch conducts, the up current splits between vctrl and dum for that time, and the table's
dn-heavy end drops to 0.202 fC/ps against 0.240 (16.14 %, reproduced by hand, against 9.13 %
without the change). The other rows of attempt 3 (cp, cplock, cpen, pfd at ss and ff, pumpq at
ss, the model bench at ff) were not run.

**Open.** The fix lies in the PMOS pair's timing: its out switch must conduct shortly before its
dummy turns off at every corner, with the zero-error charge re-centred and the pump's power held.
The pfd bench's `pfd_order` flag reads the PFD's outputs (lead 85 ps at ff) and does not see the
lead lost in the cp's gates. The bench's forward order also costs about 2 points at −40 ps, and
the 25 ps step up to 4 points anywhere in the table.
