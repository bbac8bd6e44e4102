# quad: the band search timed out at ss

**Seen:** quad bench at ss (first run): "measure srch_t2 when(WHEN): out of interval" while
timing code 15, then a divide by zero in the period model; the run gave no figure.

**Cause:** each search run was 22 ns long and timed the 2nd to 5th rising crossings after 8 ns.
At ss the slowest band runs near 360 MHz: the 5th crossing after 8 ns falls beyond 22 ns.

**Fix:** search runs of 30 ns (room for 5 crossings after 8 ns down to ~230 MHz), in
benches/quad.sp and benches/quadtrim.sp. A failed measure still voids the run, as it should.
