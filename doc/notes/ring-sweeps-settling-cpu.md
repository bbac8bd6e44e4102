# Tuning sweeps: the settling cannot be shortened, and the drift bench takes 14 ps

**Seen.** The three benches that sweep the extracted ring's bands (ring, drift and the model
bench's tuning curves) took 4.9 / 4.9 / 5.4, 4.0 / 3.7 / 3.6 and 4.75 (tt) CPU-min at tt / ss / ff
in the CI run of da4c572. The drift bench ran above 60 % of its 6-minute time-out, and the ring
bench reached 60 % of its 9 minutes at ff. The obvious cuts were the 15 ns of settling after each
vctrl step and before the first slot, and the 0.6 slot of settling after each band switch.

## How long the ring takes to settle

A study deck took the ring bench's netlist and its sequence of vctrl steps and band switches from
the CI run of da4c572 (extracted ring, schematic bias, v2i and loads), but held each slot for six
estimated periods of its own code and waited 40 ns after each vctrl step. Each half of the codes
ran at its bench step (14 and 22 ps) at tt, ss and ff, two hand runs side by side (start-up file
with ngbehavior and num_threads only, which changes the phases below but not the sizes). The reference
of each slot is its last whole cycle of the differential o0 crossings. All figures are relative
errors against that reference, over the 80 slots of a corner.

| Reading | tt median / max | ss median / max | ff median / max |
| --- | --- | --- | --- |
| Whole cycle at the bench's time, 0.6 slot after a band switch | 0.27 / 0.40 % | 0.13 / 0.30 % | 0.26 / 0.49 % |
| Whole cycle, first slot of a level, 15 ns + 0.6 slot after the step | 0.44 / 0.88 % | 0.46 / 0.67 % | 0.15 / 0.59 % |
| Same, 40 ns after the step | 0.04 / 0.11 % | 0.06 / 0.11 % | 0.01 / 0.05 % |
| Change of the last whole cycle from the one before it | 0.04 / 0.10 % | 0.03 / 0.07 % | 0.02 / 0.11 % |
| One half period (the bench's reading) against its whole cycle | 0.22 / 0.49 % | 0.19 / 0.45 % | 0.25 / 0.48 % |

Three things follow:
- A band switch is not settled after two cycles. The first two cycles carry the fast part (the
  switched unit's bottom plate), and a tail with a time constant of roughly 4 to 13 ns follows.
  It is still moving at the end of a six-period slot. Its cause has not been isolated.
- 15 ns after a vctrl step (with the switch from code 7 or 15 to code 0 or 8 at the same edge)
  is far from settled at the 0.01 % level. Even 40 ns leaves up to 0.11 %.
- The two half periods of a cycle differ by up to 1 %, so a reading of one half period carries
  up to ±0.5 %, and the ring's phase at the reading time decides which half is read.

Neither settling time can therefore be shortened. Note that the ring bench's curves are read
before the ring has settled, so each point is 0.1 to 0.9 % from the static curve, with a sign
that follows the switch before it.

## Changes that move the ring bench's points

The phase-dependent half period makes every point sensitive to anything that shifts the ring's
phase, even when the slot times stay the same. The runs below kept the deck's slot times and
changed only what is named. Each is a hand run of the CI run of da4c572's deck, two side by side.

| Change | Corner | Points moved (median / max) | Largest figure changes | CPU |
| --- | --- | --- | --- | --- |
| None (signoff's start-up lines) | ff | 0 / 0 | none | 235 s |
| Step 17.6 / 31.1 ps | tt | 0.033 / 0.92 % | f_high_mhz −0.92 %, kv_700 −0.27 % | 206 s |
| Step 21.3 / 40.1 ps | ss | 0.065 / 0.62 % | kv_700 +11.5 %, kv_end_min −2.9 % | 174 s |
| Step 14.8 / 24.3 ps | ff | 0.012 / 0.78 % | kv_500 −0.14 % | 207 s |
| `.options bypass=1`, first 80 ns | tt | whole cycles up to 0.85 % | crossings 82 ps late after 80 ns | −32 % |

The steps are 50 a cycle of the corner's fastest code in each half, with a 5 % margin. They
would cut the time points by about 25 % at tt, 39 % at ss and 7 % at ff. The tt and ss runs ran
beside each other, and so did the two ff runs.

A start-up file without signoff's lines `ng_nomodcheck`, `norefvalue` and `numdgt=10` moved the
unchanged drift deck's points at ff by a median 0.23 % (drift_margin_v 0.3614 V against the CI
run's 0.3693 V). The likely path is `numdgt`, which sets the digits of the edge times that the
deck writes into its sources. Hand runs must use all of signoff's start-up lines.

The model bench reads whole cycles, so the half-period error does not reach it, but its points
still moved with the same steps. Its two sweep decks from the CI run of da4c572 were run by hand
at the bench's steps and at the steps above, and read as the bench reads them:

| Corner | Points moved (median / max) | Half-window gains (median / max) | CPU of both decks |
| --- | --- | --- | --- |
| tt | 0.032 / 0.089 % | 0.13 / 0.28 % | 173 s before, 131 s after |
| ss | 0.056 / 0.127 % | 0.23 / 0.83 % | 187 s before, 136 s after |

This is the trapezoidal rule's own error at 50 steps a cycle, beyond the 0.03 % on points and
0.5 % on gains that the sweeps are held to. None of these changes was adopted for the ring bench
or the model bench, and the model bench's slots (two periods of settling, 18 ns after each step)
were left as they are.

## Drift bench at 14 ps

The drift bench now runs at 14 ps in place of 12.5 ps, the ring bench's step for codes 0 to 7.
Each of its transients holds codes below 8 (phase 1 all codes, phase 2 the 800 MHz bands), so
none can take the slow half's 22 ps in one transient. Splitting phase 1 into two transients
would save about 8 % more but moves the slow codes' history, which the settling tail above makes
visible, so it was not run.

| Corner | drift_margin_v, CI run of da4c572 | drift_margin_v, 14 ps | CPU before / after | Time points of the last transient |
| --- | --- | --- | --- | --- |
| tt | 0.3412 V | 0.3415 V | 107 / 100 s | 31175 / 27867 |
| ss | 0.2926 V | 0.2929 V | 107 / 106 s | 30648 / 27399 |
| ff | 0.3693 V | 0.3691 V | 127 / 111 s | 31846 / 28486 |

The margins are from signoff sim of the drift bench at each corner (schematic blocks, extracted
ring), two corners side by side. The chosen codes did not change. The drift points moved by a
median 0.006 to 0.009 % and at most 0.027 %, except two points at tt where the other half period
was read (0.67 %). The CPU times are hand runs of the CI deck before and after the change, side
by side in pairs with the shorter start-up file, which the same host ran about twice as fast as
the CI run. The time points fall
by 10.6 % in every transient.

## Still open

The ring bench can only become cheaper once its reading no longer depends on the phase: a whole
cycle (three crossings) or a fixed pair of crossing directions needs about 1.5 periods after the
settling instead of one, and it moves the ring figures once, by up to 0.5 % on a point and
several percent on the gains. With such a reading, a step of 50 a cycle of each corner's fastest
code would cut the ring bench's time points by about 25 % at tt, 39 % at ss and 7 % at ff. A
longer settling after each vctrl step and band switch would bring the points nearer the static
curve at a higher cost.
