CPU record
==========

Minutes of each bench run in CI run of 42dd660: wall time from each run folder's first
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
     - 1.2
     - 1.1
     - 1.3
     - 13.5 (10)
     - 17.0
   * - cp
     - 0.9
     - 0.5
     - 1.0
     - —
     - 2.4
   * - cpen
     - 0.5
     - 0.5
     - 0.7
     - —
     - 1.7
   * - cplock
     - 0.8
     - 0.7
     - 0.8
     - —
     - 2.2
   * - div
     - 2.3
     - 2.3
     - 3.2
     - —
     - 7.8
   * - drift
     - 3.0
     - 2.7
     - 2.6
     - —
     - 8.3
   * - flow
     - 5.3
     - —
     - —
     - —
     - 5.3
   * - flow (CPU)
     - 5.5
     - —
     - —
     - —
     - 5.5
   * - gilbert
     - 0.2
     - 0.2
     - 0.2
     - 1.9 (10)
     - 2.5
   * - logic
     - 0.1
     - —
     - —
     - —
     - 0.1
   * - loop
     - 5.7
     - 5.4
     - 6.0
     - —
     - 17.1
   * - loop (CPU)
     - 5.9
     - 5.6
     - 6.3
     - —
     - 17.8
   * - model
     - 5.5
     - 5.4
     - 5.7
     - —
     - 16.5
   * - model (CPU)
     - 6.0
     - 6.0
     - 6.4
     - —
     - 18.5
   * - pfd
     - 1.5
     - 1.5
     - 1.3
     - —
     - 4.3
   * - preset
     - 0.4
     - 0.5
     - 0.5
     - —
     - 1.4
   * - pumpq
     - 4.7
     - 4.2
     - 4.6
     - —
     - 13.5
   * - quad
     - 2.5
     - 2.3
     - 2.6
     - 25.4 (10)
     - 32.9
   * - quadtrim
     - 8.9
     - 8.8
     - 9.5
     - —
     - 27.1
   * - ring
     - 3.8
     - 3.6
     - 4.1
     - —
     - 11.5
   * - ringstart
     - 0.2
     - 0.3
     - 0.2
     - —
     - 0.7
   * - v2i
     - 0.9
     - 1.0
     - 1.7
     - —
     - 3.6
   * - v2ilock
     - 0.2
     - 0.1
     - 0.1
     - —
     - 0.4

All runs: 176 minutes.


Spans are wall time; with one ngspice thread a run they are close to CPU time from above. The
loop and model benches run more than one ngspice thread at a time (the loop bench its pre-runs
beside the settling run, the model bench its ring at the lock point beside the other block
decks), so their own CPU counts stand in the rows marked (CPU); the flow bench runs OpenROAD on
two cores and prints its own CPU time.

The whole ``.ci/run`` of a fresh clone of 42dd660 with an empty HOME (installs, builds, unit
tests, both sign-off runs, the fault runs) took 11 124 s of user and 120 s of system CPU time,
as ``/usr/bin/time`` counted it: **187 CPU-min, over the 150 CPU-min aim and inside the 200
CPU-min ceiling**, and 32.8 minutes of wall time on an otherwise idle 8-core machine. It was
green (ring SIGNOFF PASS, avequad SIGNOFF OPEN). Every bench stayed within 60 % of its
time-out; the closest were the model bench (6.4 CPU-min of 12 at ff), the drift bench (3.0 of 6
minutes) and the quadtrim (9.5 of 20 minutes at ff).

The quadtrim bench runs at 10 ps steps since 5b9305d, because at 25 ps the detector's null moved
with the ring's frequency (design note "quadtrim at ff: the 25 ps step, not the loop, moved the
detector's null"). It took 8.9, 8.8 and 9.5 minutes at tt, ss and ff here, against 5.3, 4.2 and
5.4 in the CI run of 72d39fa, which took 185 CPU-min and 30.5 minutes; the other benches ran
slightly faster in this run, so the whole run grew by 2 CPU-min.

Since the CI run of 7fe82e1 (202 CPU-min on a host of the same kind), every deck whose figure
rests on the pump's charge runs at ``chgtol=3e-17`` (design note "Pump decks: the charge
tolerance"): on the same decks that costs 1.45 times the CPU in ``pumpq`` and 1.41 times in
``cplock``, and 1.55 times in a loop pre-run. At that setting the loop bench's pre-runs and
transistor runs took 30.7 and 27.9 CPU-min at tt and ss and did not end inside the 20-minute
time-out at ff (signoff sim on the decks of f73611d, on a shared host), so the sign-off run of
the loop bench now stops after its block simulations and settling run: 7.0, 6.7 and 7.0 CPU-min
at tt, ss and ff in the CI run of 72d39fa and 5.9, 5.6 and 6.3 here, against 14.4, 14.5 and 17.4
in the CI run of 7fe82e1. Its transistor runs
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
buffer benches' mismatch samples (25.4 and 13.5 minutes here). The budget stays open in
``signoff/pending`` (cpu-budget).

This file is generated by ``tools/cpu_record.py``; the paragraphs after its table are written into
it separately.
