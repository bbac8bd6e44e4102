# Loop bench: the locked stretch drifted with the ring's start

**Seen.** With the pump on from the operating point and the reference following fb, the
reference turned periodic at 27.5 ns (tt) and the locked stretch's edge errors still went −2, 2,
9, 19, 27, 33, 34, 30 ps (drift 39 ps; ss 29 ps). Over the same cycles I fell from 799.94 MHz
(the pre-run's window before 27.5 ns) to 799.25 MHz while vctrl stayed within 0.5 mV.

**Cause.** The ring's frequency is still settling after its start: the tuning path and the bias
creep for tens of nanoseconds (doc/notes/loop-sweep-settling.md), about half of what is left
each 10 ns at tt. A pre-run that measures I at 17.5 to 27.5 ns sets a preset for a frequency that
is gone 20 ns later, and the slow loop answers the ramp with a 30 ps swing.

**Fix.** The reference turns periodic at 55 ns, and the pre-runs (65.5 ns each) measure I over
the reference period before it. The locked stretch is six reference cycles and the step response
ten, to stay within the bench's 20 CPU-min.
