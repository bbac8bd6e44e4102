# Loop bench: the settling run read a tail as the lock error

**Seen.** In the CI run of 7fe82e1 the settling run at ss gave `lock_err_ps` 47.7 against 50 from
its last 20 cycles, with the edge error still moving 0.4 to 0.9 ps a cycle (review S6). Run on
by hand from the same deck for 1.5 us, it came to rest near -19.4 ps.

**Cause.** The run started 1 ns off. A type-2 loop whose zero (R C1, 457 ns at ss) lies far
below its crossover answers a phase step with a slow tail of about that time constant, and its
size follows the start error. The hand runs at ss (deck of the loop bench on 7fe82e1, default
tolerances, 25 ps step) gave these means over cycles 80 to 99:

| start error | mean over cycles 80-99 | drift over those 20 cycles |
|---|---|---|
| 1 ns | -38.5 ps | +10.5 ps |
| 100 ps | -21.6 ps | +1.9 ps |
| 50 ps | -20.9 ps | +1.1 ps |
| -50 ps | -19.7 ps | +0.4 ps |

**Fix.** The settling run starts 100 ps off (the size of the step the loop bench puts on the
transistor runs) and runs 1.2 us. The bench prints the straight-line movement of the last 20
edge errors as `settle_drift_ps` (row `settle_drift`, at most 2 ps) and gives `lock_err_ps` only
when that holds. At ss the loop bench on c0c33df read a drift of 0.68 ps and a lock error of
20.9 ps, at the default tolerances.

**Since.** With the PFD's paths matched and the pump's charge resolved (design notes "pfd: up
28 ps wider than dn at zero error" and "Pump decks: the charge tolerance"), the run started 100 ps
off read a drift of 2.36 ps at ss (loop bench at ss on 698d58e, static offset −16.9 ps): the
first error is about 206 ps, because the feedback path's inverters add about 0.1 ns to the
computed edge. The run now starts with the reference on the computed edge, so the first error is
the feedback path's own delay (71, 106 and 40 ps at tt, ss and ff). Signoff sim of the loop bench
on the decks of f73611d read a drift of 0.39 / 1.29 / 0.20 ps and a static offset of +2.6 /
−15.1 / +11.2 ps at tt / ss / ff.

