# Loop bench: the preset vctrl gave 822 MHz, not 800

**Seen.** In the loop bench at tt the transistor run, started from the vctrl that the bench's own
sweep gave for 800 MHz (0.881 V), ran the ring at 822 MHz: the edge error grew by about 280 ps a
reference cycle and the run's spur and deterministic jitter read the pull-in, not lock.

**Cause.** The sweep stepped vctrl through the window in one transient and measured each point
from 4 ns after its step; the tuning path (v2i mirrors and the ring's starved-source gates) creeps
for over 10 ns after a step, so each rising step read low (807 MHz at 0.9 V, where a single point
held from the start reads 822 MHz). A first guess, the quadrature integrator starting at a rail,
was real too (doc/notes/loop-quad-integrator-start.md) but did not explain this.

**Fix.** The band's five control points are held 24 ns each and measured over the last 8 ns.
