# Loop bench: the whole transistor loop is too slow for 1.0 µs

**Seen.** The whole top on transistors (about 630 MOSFETs, most of them in the PFD's kit
flip-flops and the CML divider) took about 35 ms a time step on the shared 8-core machine; 1.0 µs
at 200 steps an 800 MHz cycle is 160,000 steps, over 90 minutes a corner. The first ring sweep on
the whole top took about two minutes a point.

**Cause.** Device count and the step count the jitter figures need; ngspice runs one thread a run.

**Fix.** The loop bench takes the specification's two-run form (over 30 minutes a corner): ten
reference cycles on transistors alone, started in lock, and a 1.0 µs settling run with the PFD,
pump and filter on transistors and a behavioural oscillator and divider fitted at that corner.
The ring sweep runs on the ring with its real tap loads rather than the whole top.

**Later (review L6).** The bench now prints each stage's wall and CPU minutes. With the machine
shared, a corner takes 9 to 12 CPU-min: sweep 2.1 to 2.7, pre-runs 2.0 to 3.5 (two or three), the
transistor run 3.4 to 3.5 and the settling run 1.7 to 2.2. The transistor run's 20,000 steps cost
about 10 ms each, not the 35 ms above. The bench's time limit is now 20 minutes. The pre-runs
repeat the transistor run's first 27 to 31 ns, about a fifth of its cost, and are kept because the
reference is placed on the trajectory that they share with it.

**Later (review L3, L8).** The bench now takes the model bench's block parameters (2.5 to
3.4 CPU-min) in place of its own sweep, its pre-runs last 65.5 ns so that the ring's start has
settled (1.7 to 1.9 CPU-min each, usually three), and its transistor run holds six locked
cycles and fourteen after the phase step (258 ns, about 5.7 CPU-min). At tt that is about
16 CPU-min; on the shared machine one corner took 18.5 minutes of wall time against the bench's
20, so a loaded machine can time it out.

**Later (this fault seen).** With 22 cycles after the step (the transistor loop's undershoot peaks
near cycle 17), the CI run of 2b3ff0a timed the bench out at tt and ff after 20 minutes; at ss it
took 18.9 CPU-min. With eight runs sharing the machine each ngspice run took about 1.5 times its
CPU time alone (pre-runs 2.0 to 2.5 CPU-min each against 1.6). The runs of the whole top now take
100 steps an 800 MHz cycle (12.5 ps) instead of 200, which about halves the pre-runs and the
transistor run.

**Extracted ring.** With the extracted ring in the top the loop bench at tt ran past its
20-minute limit: block simulations 5.9 min (9.5 CPU-min, the tuning sweeps now settle two periods
after each band switch), pre-runs 5.3, settling run 2.0, and the transistor run unfinished at
20 min. A tuning sweep split into four transients side by side cost 16.5 CPU-min and 10.2 min in
a loaded CI run, so it timed out again. Fix: the loop bench sweeps its tuning curves at three
control points (the window's ends and vmid; the model bench keeps five) in two transients side
by side, and the runs of the whole top take 60 steps a cycle (20.8 ps) in place of 100. The model reads
tuning curves of three points or more (it had asked for five).

**Extracted ring, fingers merged.** The CI run of ee96b12 summed about 320 minutes of run spans
(quad 7.4 min a run, 13 runs; buffer 3.3; model 10; quadtrim 11; ring 8), well past the
200 CPU-min budget, and timed the loop bench out again. Cause: Magic writes every finger of the
drawn ring as a device of its own, 374 transistors and 120 MIM units where the schematic has
102 and 120, and each is one more model evaluation a time step. Fix: `layout/merge_parallel.py`
writes each group of parallel fingers (same nets, W and L) as one kit device of m = N (mult or mf
= N for the kit's mismatch), 134 devices in all; the wire capacitors and nets stay Magic's, and
`signoff/avequad.toml` gives it as the ring's `extracted` netlist. The ring bench at tt gave the
same figures to four digits as on Magic's netlist (range_low 303.25 MHz, range_high 1098.9,
overlap 78.76 %, kv_800 339.31 MHz/V), in 3.2 min against about 7 alone; the quad bench at tt
took 3.1 CPU-min.

**Still over the budget.** With the merged netlist the CI run of ddb7dc7 was green but took
205 CPU-min in all (`/usr/bin/time` around `.ci/run`: 12 210 s user and 90 s sys, 32.7 min on
8 cores). Its largest parts were the quad bench's 13 runs (46 min) and the loop bench (44). The
quad bench's 800 MHz band had 0.6 us with the correction on; in that run the tap error moved
less than 0.02 degree after 0.40 us in every run (corners and samples, both bands), so it now
has 0.45 us, as the 500 MHz band has (2.5 min at tt against 3.1). The buffer bench measured 100
cycles of each band; the first 40 (five divider cycles at N = 8, eight at N = 5) gave the duty
cycles within 0.09 % and the delay skew within 0.9 ps of them on that run's records, so each
band now runs 44 cycles (0.85 min at tt against about 1.5).
