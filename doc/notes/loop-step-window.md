# Loop bench: the step response's undershoot outlasted its window

**Seen.** With the locked stretch now locked at every corner (after the integrator's fix), the
bench failed at tt, ss and ff with "the overshoot still grows at the record's end": fourteen
cycles after the 100 ps step the edge error was still falling (tt -22 ps, ss -54 ps). The bench
then exited with an error, so every loop row, lock and power included, lost its figure.

**Cause.** The undershoot of a loop with a 0.93 MHz zero and a 4 MHz crossover peaks about
15 to 18 reference cycles after the step; fourteen cycles had been chosen from the model's
response, which peaks earlier (see the model agreement row).

**Fix.** Twenty-two cycles after the step. Spur and jitter are printed before the step is
measured, and a step response with no peak or no settling now withholds only model_error_pct.
