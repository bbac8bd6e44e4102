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


## A shorter band search and a single buffer run (tried, not adopted)

**Seen.** At tt the band search ends at 74 ns: 20 ns of bias settling, then six codes of about
2 ns plus three estimated periods each. That is 9 % of the quad run (864 ns), 5 % of quadtrim's
three runs and 30 % of buffer's two runs (136 and 112 ns, each from its own operating point).
The chosen bands are close calls at tt. In the CI run of da4c572 the nearer code of the 800 MHz
bracket was nearer by 0.35 % of 800 MHz in quad at tt and by 0.02 % in buffer sample 3, so a
drift of the ring's frequency of that size changes the band.

**Tried.** Each variant was run as the search alone on the 29 decks of the CI run of da4c572
(quad and buffer at tt, ss, ff and the ten mismatch samples, quadtrim at tt, ss and ff), by
hand, two at a time. The two-step stop was then run whole, with `signoff sim` at tt, ss and ff
and three mismatch samples at tt (schematic, two runs at a time).

| variant | search end at tt | bands kept |
| --- | --- | --- |
| as in the CI run of da4c572 | 74.2 ns | 29 of 29 |
| first timing at 10 ns instead of 20 | 56.9 ns | 3 of 29 |
| two-step stop, 1 ns wait after a code switch | 59.5 ns | 26 of 29 |
| two-step stop, 2 ns wait | 65.7 ns | 29 of 29 |

The two-step stop ends the run one estimated period after the wait, once rise 1 is in, and
again two estimated periods after rise 1, instead of three after the wait. It times the same
two cycles. Starting at 10 ns, code 0 reads up to 16 % slow while the bias settles, and the
period-linear guess then sends most 800 MHz targets to code 0, so the 20 ns are needed. A 1 ns
wait moved quad at tt, quad sample 3 and buffer at tt from band 2 to band 1.

The two-step stop kept every band, and the timed frequencies moved by 0.5 % at most. Every
measured window then starts 8.5 ns earlier (at tt), in runs whose bias and integrator common
mode are still settling, and the figures moved beyond this work's tolerances (0.01 degree,
0.05 % duty, 0.3 ps skew):

| figure (CI run of da4c572 → two-step stop) | tt | ss | ff | sample 1 | sample 3 |
| --- | --- | --- | --- | --- | --- |
| quad error_deg, 800 MHz (deg) | −0.055 → −0.125 | −0.000 → −0.036 | −0.417 → −0.415 | 1.612 → 1.631 | −0.110 → −0.171 |
| quad pin_error_deg, 500 MHz (deg) | 0.030 → 0.002 | −0.028 → −0.040 | 0.169 → −0.305 | 3.377 → 3.000 | −1.893 → −1.911 |
| buffer delay_skew_ps, 800 MHz | −0.07 → −0.24 | −0.03 → −0.11 | 0.37 → 0.61 | −0.67 → −5.21 | −2.03 → −2.10 |
| buffer duty_q_pct, 800 MHz | 49.75 → 49.70 | 50.07 → 50.03 | 49.74 → 49.76 | 49.39 → 49.54 | 49.78 → 49.78 |
| quadtrim trim_removed_pct | 106.2 → 112.4 | 80.9 → 82.3 | 106.4 → 103.8 | | |

Buffer's 500 MHz run was also continued in the first run (bits and ld stepped with `alter`,
4 ns to settle, then 44 cycles), which saves 21 ns and the second operating point. The
800 MHz figures stayed exactly, and at 500 MHz the delay skew moved by −0.06, −0.11, −0.29 and
+0.93 ps at tt and in samples 1 to 3, and duty_i_pct by +0.08 % in sample 3 (`signoff sim` at
tt with three mismatch samples, two runs at a time).

**Cause.** These benches read their figures while the run is still settling after the ring
starts, so each figure depends on the time at which its window falls. The search's length and
the buffer's second start are part of that timeline. At 25 ps steps every ns saved is about
40 time points, so the two-step stop would save about 1 % of quad and 3 % of buffer.

**Not adopted.** The decks keep the search and the buffer's second run as they are. A cut in
front of a measured window needs the benches to measure in a settled state first, which
changes their figures and is a question for the rows' owner. The buffer's 800 MHz delay skew in
sample 1 (−0.67 ps against −5.21 ps, 8.5 ns apart) shows how far that figure is from settled.
