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

**Later (review L3).** With the 24 ns points, the top still ran 1.7 % fast at tt and ff from the
sweep's preset, and the transistor run's spur and jitter read the pull-in. The sweep still read
low: a single point held 40 ns in the sweep's deck (tt, band 5, 0.815 V) reaches the top's
814 MHz only after about 25 ns, against the 16 ns each band point settled for, and the first
window began while the ring's start was still settling. The sweep's first window now begins at
20 ns and each band point is held 32 ns and measured over its last 8 ns. The first pre-run then
reads within 0.15 % of 800 MHz.

The bench also corrects the preset from pre-runs of the top itself. Each pre-run measures I's
frequency over the reference period before the placement, and the next preset comes from the
sweep's slope, then a secant, then a quadratic through the last three pre-runs (a secant alone
overshoots on the concave curve). It stops within 0.02 % and fails after five pre-runs. The
transistor run fails when I is more than 0.05 % off 800 MHz over the reference period before its
start. The reference was also placed with its edge's start, not its mid-point, 50 ps ahead of fb,
so the run started at 0 ps instead of the intended 50 ps. The edge's start is now placed half its
100 ps rise earlier.

With the corrected sweep, band 5 reads 826 MHz and band 6 776 MHz at vmid at tt, so
the bench (like the logic) picks band 6, and 800 MHz lies at 1.35 V near the top of the window,
where the gain is about 30 MHz/V (review L2). The loop is then slow at tt, and the settling run
ends 530 ps off after 1.0 us.

**Still open.** From a start within 0.02 %, I's mean frequency over the last 8 reference cycles
still moves 0.08 to 0.14 % off 800 MHz (edge errors move 60 to 110 ps over the run): the loop
answers the 50 ps start error and the release of the pump and the quadrature integrator with a
slow swing, near 100 ns long, because the lock points sit where the tuning gain is low (review
L1, L2). With the earlier PFD, a start at 0 ps instead of 50 ps moved the failing corner (tt
-0.095 %, ss +0.022 %) but did not remove it. The run's last 8 cycles are therefore not yet a
steady lock, and the bench does not gate on them. It prints their frequency.

**Later (review L3).** The swing came from the pump's enable and the quadrature integrator's
release (doc/notes/loop-pump-enable-transient.md) and from the ring's own start
(doc/notes/loop-start-drift.md). The bench now takes the model bench's tuning curves in place of
this sweep, starts the transistor run in lock with no phase step, and fails when I is more than
0.05 % off 800 MHz over the locked stretch or its edge errors drift by more than 20 ps.
