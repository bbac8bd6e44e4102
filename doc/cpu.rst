CPU record
==========

Minutes of each bench run in CI run of 7b4e3a1: wall time from each run folder's first
file to its last (one ngspice thread a run). Samples are the mismatch runs at tt.
A row marked (CPU) gives the CPU time that a command bench counted for its own runs.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - samples (sum)
     - total
   * - buffer
     - 3.8
     - 3.1
     - 4.2
     - 39.1 (10)
     - 50.2
   * - cp
     - 2.8
     - 1.6
     - 3.3
     - —
     - 7.6
   * - cpen
     - 1.8
     - 1.5
     - 2.4
     - —
     - 5.6
   * - cplock
     - 2.2
     - 2.2
     - 2.3
     - —
     - 6.8
   * - div
     - 5.8
     - 5.6
     - 7.2
     - —
     - 18.6
   * - drift
     - 7.4
     - 7.4
     - 7.6
     - —
     - 22.3
   * - flow
     - 11.6
     - —
     - —
     - —
     - 11.6
   * - flow (CPU)
     - 12.1
     - —
     - —
     - —
     - 12.1
   * - gilbert
     - 0.3
     - 0.4
     - 0.4
     - 4.2 (10)
     - 5.4
   * - logic
     - 0.2
     - —
     - —
     - —
     - 0.2
   * - loop
     - 15.1
     - 14.6
     - 15.7
     - —
     - 45.3
   * - loop (CPU)
     - 15.4
     - 15.0
     - 16.5
     - —
     - 46.9
   * - model
     - 14.4
     - 13.7
     - 15.4
     - —
     - 43.4
   * - model (CPU)
     - 14.9
     - 14.4
     - 16.5
     - —
     - 45.9
   * - pfd
     - 3.4
     - 3.4
     - 3.4
     - —
     - 10.2
   * - preset
     - 1.4
     - 1.4
     - 1.4
     - —
     - 4.2
   * - pumpq
     - 9.4
     - 8.9
     - 9.8
     - —
     - 28.1
   * - quad
     - 6.0
     - 5.7
     - 7.0
     - 76.0 (10)
     - 94.7
   * - quadtrim
     - 18.7
     - 17.8
     - 17.1
     - —
     - 53.7
   * - ring
     - 9.9
     - 9.7
     - 10.4
     - —
     - 30.0
   * - ringstart
     - 0.4
     - 0.3
     - 0.5
     - —
     - 1.3
   * - v2i
     - 2.3
     - 1.9
     - 4.0
     - —
     - 8.2
   * - v2ilock
     - 0.4
     - 0.4
     - 0.4
     - —
     - 1.2

All runs: 449 minutes.


Spans are wall time; with one ngspice thread a run they are close to CPU time from above. The
loop and model benches run more than one ngspice thread at a time (the loop bench its pre-runs
beside the settling run, the model bench its ring at the lock point beside the other block
decks), so their own CPU counts stand in the rows marked (CPU); the flow bench runs OpenROAD on
two cores and prints its own CPU time.

The whole ``.ci/run`` of a fresh clone of 7b4e3a1 with an empty HOME (installs, builds, unit
tests, both sign-off runs, the fault runs) took 27 924 s of user and 187 s of system CPU time,
as ``/usr/bin/time`` counted it: **469 CPU-min, far over the 150 CPU-min aim and the 200
CPU-min ceiling**, and 75.9 minutes of wall time on an otherwise idle 8-core machine (Intel
Xeon at 2.00 GHz). It was green (ring SIGNOFF PASS, avequad SIGNOFF OPEN), with the same
figures as the CI run of 42dd660. The benches run about 2 to 3 times slower on this machine
than on the one of that run: the pfd bench at tt alone took 171 s of CPU here, and 1.5 minutes
in that run. A
``.ci/run`` of a fresh clone of 486bff2, which differs only in documents and comments, took
457 CPU-min and 78.4 minutes here and ended in SIGNOFF FAIL, because the ring, drift, model and
quadtrim benches passed their time-outs at tt and the pumpq bench at ff. Since 7b4e3a1
``signoff/avequad.toml`` sets ``patience = 3``, which triples every bench's time-out. Every bench
then stayed within 60 % of its tripled time-out; the closest were the model bench (16.5 CPU-min
of 36 at ff), the drift bench (7.6 of 18 minutes) and the ring bench (10.4 of 27 minutes at ff).

On the earlier machine, the CI run of 42dd660 took 11 124 s of user and 120 s of system CPU
time, 187 CPU-min, and 32.8 minutes of wall time, with every bench within 60 % of its time-out
before it was tripled (the model bench 6.4 CPU-min of 12 at ff, the drift bench 3.0 of 6
minutes, the quadtrim 9.5 of 20 minutes at ff).

The quadtrim bench runs at 10 ps steps since 5b9305d, because at 25 ps the detector's null moved
with the ring's frequency (design note "quadtrim at ff: the 25 ps step, not the loop, moved the
detector's null"). It took 8.9, 8.8 and 9.5 minutes at tt, ss and ff in the CI run of 42dd660,
against 5.3, 4.2 and 5.4 in the CI run of 72d39fa, which took 185 CPU-min and 30.5 minutes; the
other benches ran slightly faster in the later run, so the whole run grew by 2 CPU-min.

Since the CI run of 7fe82e1 (202 CPU-min on a host of the same kind), every deck whose figure
rests on the pump's charge runs at ``chgtol=3e-17`` (design note "Pump decks: the charge
tolerance"): on the same decks that costs 1.45 times the CPU in ``pumpq`` and 1.41 times in
``cplock``, and 1.55 times in a loop pre-run. At that setting the loop bench's pre-runs and
transistor runs took 30.7 and 27.9 CPU-min at tt and ss and did not end inside the 20-minute
time-out at ff (signoff sim on the decks of f73611d, on a shared host), so the sign-off run of
the loop bench now stops after its block simulations and settling run: 7.0, 6.7 and 7.0 CPU-min
at tt, ss and ff in the CI run of 72d39fa and 5.9, 5.6 and 6.3 in that of 42dd660, against 14.4,
14.5 and 17.4 in the CI run of 7fe82e1. Its transistor runs
are run by ``make loop CORNER=...`` outside CI, and their rows are in ``signoff/pending``. The
host's state moves CPU time by up to 1.8 times on the same decks (the CI runs of 237c578, da4c572
and a8395c5 took 159, 225 and 241 CPU-min on the same benches).

Since the CI run of 2fde328 (188 CPU-min), ``.ci/run`` no longer runs the main job, the quad
bench's 500 MHz band runs 0.30 µs of correction instead of 0.45, the quadtrim runs 0.45 µs
instead of 0.6, the loop bench sweeps bands 0 to 3 instead of 0 to 5, the tuning sweep of the
model and loop benches runs at the ring bench's steps of 14 and 22 ps, and the drift bench at
14 ps. Tried on the decks of the CI run of da4c572 and not adopted, because each moved a figure:
larger steps in the loop bench's settling run (also with a phase-integrator oscillator), a
one-pre-run preset, shorter settling in the tuning sweeps, per-corner sweep steps, device bypass,
a shorter band search, and a single buffer run (design notes "Loop bench: the CI budget",
"Tuning sweeps: the settling cannot be shortened, and the drift bench takes 14 ps" and "quad,
quadtrim and buffer benches: no ss figure, and over their CPU budget"). A faster common-mode
loop in the integrator did not shorten the quad benches (design note "integ: a faster
common-mode loop does not shorten the quad benches"). The largest share left is the quad and
buffer benches' mismatch samples (76.0 and 39.1 minutes in the CI run of 7b4e3a1, 25.4 and 13.5
in that of 42dd660). The budget stays open in
``signoff/pending`` (cpu-budget).

This file is generated by ``tools/cpu_record.py``; the paragraphs after its table are written into
it separately.
