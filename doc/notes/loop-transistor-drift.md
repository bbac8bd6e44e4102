# Loop bench: the transistor runs walk after the lock edge

**Seen.** With the band bank's plates held (design note "ring: keepers for the off units' bottom
plates") and the transistor runs started as the product starts (lock low through the pre-runs,
raised by the logic's flop at about 30 ns), the unstepped transistor run still walks over its
record. The straight-line fit of its edge errors moves by 17.2 ps at tt, 4.9 ps at ss and 48.4 ps at ff
(`lock_transistor_drift`, at most 3 ps), so the bench gives no `lock_tr_ps`, spur, deterministic
jitter or model comparison there (signoff sim of the loop bench on the decks of f73611d, schematic blocks,
extracted ring, chgtol 3e-17; at ff the same bench run by hand in signoff's ngspice set-up with
no time-out, since it did not finish in 20 minutes):

| corner | edge errors of tr_unstepped, first and last | pump charge a cycle | drift |
|---|---|---|---|
| tt | +2 ps, then −3 to −15 ps over 29 cycles | +0.3 to −4.2 fC | 17.2 ps |
| ss | −16 ps, then −14 to −21 ps over 39 cycles | −0.4 to −2.2 fC | 4.9 ps |
| ff | +11 ps, then −3 to −37 ps over 28 cycles | +0.3 to −10.7 fC | 48.4 ps |

Before the keepers, in the CI run of 7fe82e1, the same run at ss walked from −40 to −57 ps while
the pump took 5.3, then 10.0 fC a cycle.

**Cause.** The lock edge. When lock rises, the v2i's bypass gates open and their channel charge
lands on the slow lines (v2ilock bench: 5864, 4247 and 6808 ppm at tt, ss and ff, pending as
`v2i_lock_step`). Restarted from the bench's own snapshot with more nets saved (ss, ngspice
with `ngbehavior=hsa`), the PMOS line sits 2.0 mV under its diode 90 ns after the edge and keeps
moving by about 0.7 mV/µs, while the bias block and the fast core's filtered bias hold within
0.1 mV. The slow line carries two thirds of the tuning current and its filter's time
constant is 7 to 11 µs, so the ring at fixed controls keeps moving for microseconds, and the
loop tracks a ramp that began at the lock edge. A type-2 loop whose zero (R C1, 342 ns at tt,
457 ns at ss) lies far below its crossover takes about that long to settle onto a ramp, so the
error walks through the whole record. The walk follows the lock step: 4247, 5864 and 6808 ppm at ss, tt and ff
against 4.9, 17.2 and 48.4 ps.

**Fix.** Open. The lock edge's step is review M1 (the mode change), which is taken up next.
Until it lands, `lock_transistor_drift` and the rows the bench then withholds stay in
`signoff/pending` with these figures. The gate stays, because a figure read on a ramp is not
the lock. At the charge tolerance that resolves the pump, the transistor runs also take the
bench past 60 % of its time-out, so the sign-off run stops after the settling run and
`make loop CORNER=...` runs them.

Steps taken so far, each read in the loop bench at ss:
1. Keepers on the bank's plates: the walk over the record fell from 17 ps (−40 to −57 ps, CI run
   of 7fe82e1) to 4.9 ps, and the pump's take from 5.3–10.0 fC to 0.4–2.2 fC a cycle.
2. The product's start (lock low through the pre-runs, raised by the logic's flop): the lines
   follow their diodes until the edge, so what remains is the edge's own step.
3. The pump's charge resolved (chgtol 3e-17, design note "Pump decks: the charge tolerance"):
   the walk is read with the charge right to a few percent.
