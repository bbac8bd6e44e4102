# Loop bench: the step record too short at ss on the fast gain

In the CI run of 7072063 the loop bench gave no model_error_pct at ss: "the overshoot still grows
at the record's end". With the loop on the fast path's gain the ss crossover is near 3.3 MHz
and the phase margin 61 to 63 degrees, so the undershoot after the 100 ps step peaks later than
the 22 reference cycles the transistor runs recorded.

Fix: the record is 34 cycles (M_STEP in benches/loop.py). In the CI run of 8d749a9 the ss figure
is measured: 31.5 %, the transistor loop undershooting to 14.1 ps against the model's 9.7 ps, so
the row is missed there and listed in signoff/pending. The longer record costs about 1.5 CPU-min
a corner.

Then the record was cut to 28 cycles to make room in the CI budget (197 of 200 CPU-min in the
CI run of 8d749a9): the transistor loop's undershoot at ss peaks at cycle 21 and is back to
-13.5 ps by cycle 26, so 28 cycles hold the peak and six falling cycles after it. Each
transistor run is 60 ns shorter, about 1.3 CPU-min a corner for the two.
