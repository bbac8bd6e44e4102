# div, cpen and gilbert benches: CPU time over the CI budget

**Seen.** In the CI run (minutes a corner, shared machine) div took 14 to 16, cpen 2.7 to 4.4 and
gilbert 1.7 to 2.0, plus 1.3 for each of its 10 mismatch samples. On the session machine the same
decks took 223 to 243 s (div), 44 s (cpen) and 25 s (gilbert) at tt, so the CI ran about 4.3
times slower.

**Cause.** The decks simulated more than their figures read:
- div ran 7N + 16 input cycles a case to count 5 fb cycles after 16 settling cycles.
- A `reset` after `alterparam` reloads the kit's models: about 1.2 s each time, 28 times in div
  and 9 times in gilbert. div's operating points also fell back to gmin stepping (0.8 s each).
- cpen ran 1 µs to read a window from 0.3 µs, although ref and fb repeat their relative phase
  every 50 ns and the largest deviation is a kick of the pump's switches, there from the first
  cycles on.
- gilbert ran 24 cycles at each of 9 phases, while the difference current settles within 7
  cycles and the detector is linear over 80 to 100 degrees.

**Fix.**
- div: N and the clock are set with `alter` (load-bit sources, pulse vectors), so there is no
  reset. Each case ends at the sixth fb rising edge after 2 settling cycles (the first fb edge
  comes 5 to 7 cycles after the start), found with `stop when` on fb. The next `tran` replaces
  the paused one, so every stop is a condition on a waveform (a stop on time would lie in the
  paused run's past). The grid is run lowest frequency first and stops at the first frequency
  where an N divides wrong, because the figure needs every point below its value and none above.
  Newton gets 500 iterations at the operating point, and KLU solves the matrix.
- cpen: window 0.3 to 0.4 µs (every pumping pattern twice), KLU. At ff the kick still grows by
  0.005 mV after 0.4 µs (4.481 mV against 4.486 mV over 0.3 to 1.0 µs).
- gilbert: 5 phases in 5-degree steps, Q's delay set with `alter`, 16 cycles each, average over
  cycles 8 to 16, KLU. At tt the null moved from −0.007° to −0.015° and the gain from 0.3088 to
  0.3085 µA/°.

**Still over.** div takes about 60 % of its former time (2.2 to 3.0 minutes a corner here,
roughly 10 to 13 in the CI, ff the slowest). Every one of its 28 cases must count 5 fb cycles at 50 steps an input
cycle, so 910 input cycles are needed. When every grid point passes, as at tt, ss and ff, a
bisection cannot leave out any point, because the figure needs every point below the top one.
Those 910 cycles alone cost about 45 % of the former time. The rest is the start of each case
(about 7 cycles) and the pulse sources' breakpoints (about 63 steps a cycle instead of 50).

## Operating points of the div cases (measured, nothing changed)

The div deck of the CI run of da4c572 was run by hand with `rusage`, at tt alone and at ff
beside a second run. At tt the 28 operating points took 6.4 s of 155 s of analysis, and the
transients 148 s (69 411 time points, 3.8 Newton iterations each, 71 % of the time in device
loading). At ff they took 11 s of 139 s, about 1 600 Newton iterations each, with no fall-back
to gmin stepping in the hand run (the CI run's log at ff shows 14). `.options noopiter` gave
10.5 s. A cheaper start could therefore save 4 to 8 % at most, and the time goes into the
counted cycles themselves, so the deck is left as it is.
