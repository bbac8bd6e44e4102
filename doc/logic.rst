Avequad control logic: the rules it is built to
===============================================

The logic (SystemVerilog, ``rtl/``) is not built yet; it stands in ``signoff/pending`` under
``logic``. These are the rules it is to be written and tested to, from the architecture's
operation sequence and the design review.

Sequence (all on the 100 MHz reference clock)
---------------------------------------------

1. Reset: bias on, the ring's ``en`` low (start kick), the pump off (``cp_en`` low), ``preset``
   high (vctrl held at vmid), the integrator shorted (``quad_en`` low).
2. Wait 150 reference cycles on every entry to the search, relock included (D2).
3. Band search, binary from code 8 in four steps, then the neighbour (clamped to 0…15, counted
   if it has no count). Each step: settle 8 cycles, count ``fb`` edges over 64 cycles into an
   8-bit window count built from a synchronised 4-bit Gray counter's per-cycle differences (D1).
   A count of 65 or more raises the code, and the slowest code counting 65 or more wins (code 0
   if none does), so that the lock point lies in the lower, steeper half of the concave tuning
   curve (first-loop review L2, band-choice review B1 and B5; this replaced "the code nearest
   64", D3). A 64-cycle window reads a true 63.2 as 64 at some phases, hence 65. A count of 0
   pulses the ring's ``en`` and repeats the step, twice at most, then ``cal_fail`` (D4).
4. Acquire: ``preset`` low, ``cp_en`` high, ``quad_en`` high.
5. Lock after 64 cycles with ``late`` low; loss of lock when ``late`` is high in 8 of 16 cycles or
   the running count is off 64 by more than 2; with auto-relock, back to step 2. A watchdog on
   ``fb`` clears lock and sets ``lol`` and ``ref_lost`` when the reference stops for 8 ``fb``
   cycles (D7).
6. ``cal_fail`` only when the target is out of reach. Where the search ends at code 0 or code 15,
   the logic counts once more with the preset at the window's top (code 0) or bottom (code 15);
   a count still short of 64 (code 0) or above it (code 15) raises ``cal_fail``. The band's reach
   is not symmetric about vmid (+1.6 to +6.6 % above, −12 to −28 % below), so fixed limits of
   64 × 0.88 and 64 × 1.12 would fail reachable targets (band-choice review B2). No lock 8 µs
   after acquisition starts also raises ``cal_fail`` (D3).

A change of N (second review, R5)
---------------------------------

An accepted register write that changes N clears ``lock`` and every stored count and restarts at
step 2, whatever auto-relock says. A write of N outside 5…8 is refused, keeps the old N and sets
BADWRITE. The logic bench is to hold two cases for it: N changed while locked, and N changed
during the search.
