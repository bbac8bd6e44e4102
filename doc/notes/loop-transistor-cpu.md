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
