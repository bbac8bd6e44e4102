CPU record
==========

Minutes of each bench run in CI run of 72d39fa: wall time from each run folder's first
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
     - 1.0
     - 0.9
     - 1.2
     - 11.1 (10)
     - 14.2
   * - cp
     - 0.8
     - 0.6
     - 1.3
     - —
     - 2.7
   * - cpen
     - 0.6
     - 0.5
     - 0.7
     - —
     - 1.8
   * - cplock
     - 0.9
     - 0.9
     - 1.0
     - —
     - 2.8
   * - div
     - 2.7
     - 2.5
     - 3.4
     - —
     - 8.6
   * - drift
     - 2.8
     - 2.5
     - 3.0
     - —
     - 8.3
   * - flow
     - 5.5
     - —
     - —
     - —
     - 5.5
   * - flow (CPU)
     - 5.8
     - —
     - —
     - —
     - 5.8
   * - gilbert
     - 0.2
     - 0.2
     - 0.2
     - 2.0 (10)
     - 2.7
   * - logic
     - 0.1
     - —
     - —
     - —
     - 0.1
   * - loop
     - 6.8
     - 6.5
     - 6.6
     - —
     - 20.0
   * - loop (CPU)
     - 7.0
     - 6.7
     - 7.0
     - —
     - 20.7
   * - model
     - 5.3
     - 5.0
     - 5.7
     - —
     - 16.0
   * - model (CPU)
     - 5.5
     - 5.5
     - 6.2
     - —
     - 17.2
   * - pfd
     - 1.8
     - 1.8
     - 1.8
     - —
     - 5.5
   * - preset
     - 0.5
     - 0.7
     - 0.5
     - —
     - 1.7
   * - pumpq
     - 5.4
     - 5.0
     - 5.5
     - —
     - 15.9
   * - quad
     - 2.8
     - 2.5
     - 3.3
     - 26.9 (10)
     - 35.4
   * - quadtrim
     - 5.3
     - 4.2
     - 5.4
     - —
     - 14.9
   * - ring
     - 4.5
     - 4.1
     - 4.5
     - —
     - 13.2
   * - ringstart
     - 0.2
     - 0.2
     - 0.2
     - —
     - 0.6
   * - v2i
     - 0.9
     - 0.7
     - 1.8
     - —
     - 3.4
   * - v2ilock
     - 0.1
     - 0.2
     - 0.1
     - —
     - 0.4

All runs: 174 minutes.


Spans are wall time; with one ngspice thread a run they are close to CPU time from above. The
loop and model benches run more than one ngspice thread at a time (the loop bench its pre-runs
beside the settling run, the model bench its ring at the lock point beside the other block
decks), so their own CPU counts stand in the rows marked (CPU); the flow bench runs OpenROAD on
two cores and prints its own CPU time.

The whole ``.ci/run`` of a fresh clone of 72d39fa with an empty HOME (installs, builds, unit
tests, both sign-off runs, the fault runs) took 10 993 s of user and 126 s of system CPU time,
as ``/usr/bin/time`` counted it: **185 CPU-min, over the 150 CPU-min aim and inside the 200
CPU-min ceiling**, and 30.5 minutes of wall time on an otherwise idle 8-core machine. It was
green (ring SIGNOFF PASS, avequad SIGNOFF OPEN). Every bench stayed within 60 % of its
time-out; the closest were ``pumpq`` (5.5 of 10 minutes at ff), the model bench (6.2 CPU-min
of 12 at ff), and the ring and drift benches (4.5 of 9 and 3.0 of 6 minutes).

Since the CI run of 7fe82e1 (202 CPU-min on a host of the same kind), every deck whose figure
rests on the pump's charge runs at ``chgtol=3e-17`` (design note "Pump decks: the charge
tolerance"): on the same decks that costs 1.45 times the CPU in ``pumpq`` and 1.41 times in
``cplock``, and 1.55 times in a loop pre-run. At that setting the loop bench's pre-runs and
transistor runs took 30.7 and 27.9 CPU-min at tt and ss and did not end inside the 20-minute
time-out at ff (signoff sim on the decks of f73611d, on a shared host), so the sign-off run of
the loop bench now stops after its block simulations and settling run: 7.0, 6.7 and 7.0 CPU-min
at tt, ss and ff here, against 14.4, 14.5 and 17.4 in the CI run of 7fe82e1. Its transistor runs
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
buffer benches' mismatch samples (26.9 and 11.1 minutes here). The budget stays open in
``signoff/pending`` (cpu-budget).

This file is generated by ``tools/cpu_record.py``; the paragraphs after its table are written into
it separately.
