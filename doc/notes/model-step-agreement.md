# Model against transistors: the step comparison was misreferenced

**Seen.** On the same 100 ps reference step from lock, the larger error of peak and settling
time between the model and the transistor loop read 28.8 % at tt and 36.8 % at ss (row 20 %),
and 7.6 % at ff. The first edge error after the step read 95 ps at tt, although it cannot
depend on the loop: the ring's edge that clocks the feedback edge leaves the ring about 0.5 ns
before the stepped reference edge arrives.

**Cause.** The transistor run's locked stretch was still pulling in (tt: I +0.016 % off, edge
errors 5 4 1 −2 −3 −4 ps), and the bench took the step response as the edge errors less that
stretch's mean. The pull-in's own transient then rode on the step's answer, so the tail sat at
−20 to −24 ps at tt and −34 ps at ss. The model, started from the preset vctrl with the ring as
far off as the stretch, drifted in its own way.

**Fix.** The loop bench now runs the transistor top twice, side by side and from the same
state: the same deck and initial conditions, the same reference up to the step, one run with
the step (tr_stepped) and one without (tr_unstepped). The step response is the difference of
their edge errors, so a drift present in both cancels. The bench fails when the two runs have
different cycle counts, differ by more than 0.1 ps before the step, or when the stepped
reference does not lead by exactly the step. The locked stretch's figures (spur, deterministic
jitter, power) come from tr_unstepped, the pump-charge signs from tr_stepped and the counts
from both. The model is run twice in the same way, with and without the step, from the
transistor runs' band, vctrl and ring offset at the step, and differenced too. The second
transistor run costs 2.6 to 3.8 CPU-min a corner but no wall time of its own: the whole bench
took 11.9, 14.0 and 13.8 CPU-min and 8.5, 9.8 and 9.4 minutes at tt, ss and ff in the runs
below.

Note that the model's differenced answer does not depend on its start state: the preset vctrl
or the vctrl at the step, with the ring's offset or without it, moves model_error_pct by at
most 0.1 points at every corner. The whole change in the figure comes from the transistor
side.

## Figures

model_error_pct of the loop bench (transistor loop with the extracted ring and the other blocks
as schematics, against the model). "Before" is the CI run of 67fd34f. "After" is a run of the
loop bench with this change, outside CI
(`signoff sim signoff/avequad.toml loop --corner C --samples 0 --out build/k2_C`). The old
reference (tr_stepped less its locked mean, and the model undifferenced from the preset vctrl)
applied to the runs after gives 28.9, 36.6 and 7.5 % and the first errors in the table (tt
95 ps in the CI run as well), so the change in the figure is the reference's, not the
machine's.

| Corner | Before (%) | After (%) | First error, old reference (ps) | First error, differenced (ps) | Row |
|---|---|---|---|---|---|
| tt | 28.8 | 14.2 | 95 | 99.9 | met |
| ss | 36.8 | 27.9 | 94 | 100.1 | missed |
| ff | 7.6 | 33.6 | 95 | 100.0 | missed |

The first error now reads the step itself to within 0.1 ps. The ff figure of 7.6 % was met by
chance: the pull-in added about 5 ps to the transistor loop's undershoot, which brought it to
the model's.

| Corner | Transistor peak (ps) | Model peak (ps) | Transistor settling (cycles) | Model settling (cycles) |
|---|---|---|---|---|
| tt | 15.2 | 16.1 | 4.26 | 4.87 |
| ss | 12.0 | 15.3 | 5.69 | 6.25 |
| ff | 15.1 | 20.2 | 5.35 | 5.05 |

## Where the row is still missed

The differenced edge errors (ps) after the step, one a reference cycle, from the runs above.

| Cycle | ss transistor | ss model | ff transistor | ff model |
|---|---|---|---|---|
| 0 | 100.1 | 100.0 | 100.0 | 100.0 |
| 1 | 92.0 | 90.4 | 82.8 | 84.3 |
| 2 | 74.2 | 74.7 | 66.0 | 65.0 |
| 3 | 56.6 | 58.7 | 49.4 | 47.6 |
| 4 | 40.7 | 44.4 | 35.6 | 32.8 |
| 5 | 26.9 | 32.2 | 23.7 | 20.5 |
| 6 | 16.9 | 22.1 | 13.2 | 10.4 |
| 7 | 8.5 | 13.8 | 4.1 | 2.2 |
| 8 | 3.1 | 7.0 | −3.8 | −4.3 |
| 9 | −1.4 | 1.6 | −9.6 | −9.4 |
| 10 | −5.2 | −2.8 | −11.6 | −13.2 |
| 11 | −7.6 | −6.3 | −13.3 | −16.1 |
| 12 | −9.1 | −9.0 | −14.7 | −18.0 |
| 13 | −10.1 | −11.0 | −15.1 | −19.3 |
| 14 | −10.7 | −12.6 | −14.9 | −20.0 |
| 15 | −11.2 | −13.7 | −14.0 | −20.2 |
| 16 | −11.6 | −14.5 | −13.0 | −20.0 |
| 17 | −11.8 | −15.0 | −11.9 | −19.5 |
| 18 | −12.0 | −15.2 | −11.1 | −18.8 |
| 19 | −11.9 | −15.3 | −10.9 | −17.9 |
| 20 | −11.8 | −15.2 | −9.5 | −16.9 |
| 21 | −11.5 | −15.0 | −8.1 | −15.9 |

The first three cycles agree within 2 ps at both corners. At ss the model then falls behind by
up to 5 ps (cycles 4 to 8) and undershoots 3 ps deeper. At ff the model undershoots 5 ps deeper
and later (cycle 15 against 13). At ff the transistor loop's answer also bends between cycles 9
and 11. There the stepped run's edge errors read −14, −16 and −17 ps and its pump charge
−2.1, −2.2 and −2.3 fC, against 9.2 and 6.7 fC at 97 and 79 ps. The model's dynamics
are not changed yet. Its gain at the lock point and its tuning lag, both fitted from the block
simulations, remain the suspects.
