# quad, quadtrim and buffer benches: no ss figure, and over their CPU budget

**Seen.** In the CI run of e9180d6, quad, quadtrim and buffer timed out at ss: the DC operating
point failed gmin and source stepping, and ngspice's pseudo-transient start outlasted the bench.
quadtrim at ff also ran out of time. quad cost about 7 CPU-min a corner and 9.3 a mismatch
sample, buffer 5 to 7, quadtrim 20 to 22.

**Cause.** The operating point of bias, v2i and a powered ring does not converge at ss. The CPU
went to repeated work: every band-search code was a new transient with its own operating point
and its own start-up (12 to 16 timing runs of 20 to 30 ns in all), and the time step was the
same in the search as in the measured runs.

**Fix.** The benches power the ring from its own bench supply (vddr), which is held at 0 V
through the operating point and ramped from 1 to 3 ns. The operating point then converges at
every corner, and the ring, kicked until 3.5 ns, oscillates within a few ns. Note that the ramp
kicks vbp and vbn through the starved sources' gates, and the v2i needs about 20 ns to pull them
back (at ss the frequency is still 0.3 % low at 20 ns), so no frequency is read before 20 ns.

The band search now runs inside the transient: the run is stopped (`stop when`), the band bits
are stepped with `alter`, and the run resumes. A code settles within a cycle, so each code
costs about 2 ns plus two cycles. quad then runs both bands in the same transient (quad_en is
stepped the same way, and `benches/quad_post.py` finds the start of the correction from the
saved quad_en), so it has one operating point. buffer and quadtrim run the first band after the
search in the same transient and start a second one (and a third) only where the deck must
change (ld, the known load).

Every run keeps 25 ps steps, whatever the band. At 50 ps (800 MHz) the trim nodes rang by tens
of mV and the quadrature error moved by ±0.15 degree from one 40 ns window to the next. At
1/50 of the 500 MHz cycle (40 ps) the quadrature read 0.12 degree at the taps and 0.53 at the
pins (0.00 and 0.02 at 25 ps), and buffer's delay skew read 2.2 ps (0.0 ps at 12.5 ps).

After the ring starts, the integrator's output common mode rings for a few hundred ns (at tt
from 1.77 V down to 0.59 V, up to 1.24 V and still 0.85 to 0.93 V at 240 ns): gilbert sinks
nothing while the taps sit at 0 V, and the common-mode loop is slow and underdamped. Where it
dips, the steering pair starves, both trim currents fall, and the ring slows by up to 0.7 % at tt
and 3 % at ff (790 against 818 MHz settled, band 10). The band search reads its codes inside
that time, so at ff it can pick the neighbour of the nearest band, and buffer's 100 measured
cycles at ff drift by 3 %. `benches/buffer_post.py` therefore checks the window for a band step
(one period to the next) and not for drift. quadtrim runs its three loads on one timeline, so
that their correction-off windows see the same common mode. In quad the 800 MHz band, which
comes first, keeps 0.6 us of correction, since its loop only moves once the common mode is back
(after about 0.25 us); the 500 MHz band follows with the common mode settled and gets 0.45 us
(at tt its error settles with a time constant of about 70 ns, flat to 0.001 degree from 0.3 us).

**Also found.** In quad, `tdone = vector(3)` holds 0, 1, 2 rather than zeros, so the 500 MHz
target was marked done at once and its band was the period-linear guess alone. Every search
vector now starts from zeros.

**Open (design, not bench).** quadtrim at ss removes only about 35 % of the known loads' shift
(row quad_trim_removed: at least 75 %). The loop has settled by 0.36 us, and the integrator
holds about 60 mV with 0.5 degree of error left. The leak across the integrator limits the
loop's DC gain at 125 C, as described in doc/notes/integ-loop-leak.md.

**Open (bench).** quadtrim at ff: the known loads shift the error by only 0.42 and -0.40 degree
with the loop off (rows quad_trim_shift12 and quad_trim_shift34: at least 0.5), so the case bites
too little there. `benches/quad_post.py` then prints both shifts and no trim_removed_pct (the
share would read 92 % and 115 %). A larger known load would bite at ff but comes close to the
trim's reach at tt and ss.

**Open (design).** At ff the quad loop settles (flat from 0.36 us) at an error that depends on
the run's start: the 800 MHz band read -0.08 degree in one run and +0.30 in another whose band
search only had shorter timing windows. The steering does not act while the integrator's common
mode is low, so the loop only moves after about 0.25 us.

