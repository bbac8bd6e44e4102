# Loop bench: I's frequency rings after the start with vctrl held (open)

**Seen.** In the tt pre-run of the redesigned tuning path (band 3, vctrl held at 0.7818 V to
within 0.01 mV by the tracking reference, pump on, quadrature integrator held), I's frequency
over successive reference periods from 7.6 ns read 801.06, 801.64, 801.03, 800.47, 800.03, 799.88,
800.11, 800.49, 800.83 and 801.01 MHz: a swing of about ±0.1 % with a period near 85 ns that
loses about a third of its size a period. The transistor run's locked stretch (57 to 117 ns)
caught its rising half: I ran 0.070 % fast over it and its edge errors drifted by 29 ps, so the
bench failed its lock checks. At ff the same stretch ran 0.121 % fast (drift 66 ps); at ss it
held (−0.007 %, drift 13 ps), but the response to the 100 ps step that followed undershot by
67 ps against the model's 9 ps, most likely the same swing added to the step.

**Cause.** Not vctrl, which stays put. A slow node inside the tuning path or its bias (v2i
mirrors, bias, the held integrator's trim currents) rings after the ring starts; the block has not
been found yet. The same slow tail shows as the 4 to 7 ns first-order lag the model bench fits.

**Fix.** Open. A start of the ring with vctrl held for 300 ns (ring bench) shows the swing and
which bias node carries it. Until it settles within a few tens of nanoseconds, a run that starts
in lock must wait about 500 ns before its locked stretch, beyond the bench's CPU budget.
