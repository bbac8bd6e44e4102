Avequad design review
=====================

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan; they worked concrete cases through it by hand (headroom, range,
stability and start-up at the worst corner, with real loads and parasitics; the logic's
sequences; the CPU time of the longest run). A second reading of the plan added the cases R1–R5.
The table keeps the result: the failing case, its severity, the fix (or the reason for none), and
the test or run that covers it. Where the covering part is not built yet, the entry names its row
in ``signoff/pending``.

First review (D1–D9)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - tt, N = 5, first search step at code 8: the true count 77.7 read through a 4-bit Gray
       counter differenced over 64 cycles wraps to 13, "too slow", the search goes the wrong way
       and ends in cal_fail.
     - high
     - Each cycle's synchronised Gray difference (0…3) is added into an 8-bit window count.
     - Logic bench, counts far above and below 64 — not built yet: pending ``logic``.
   * - D2
     - The preset divider within an 11 µA budget is ≥ 40 kΩ Thevenin: τ ≈ 1.2 µs on C1; the first
       counts read 7–15 % slow and the search ends two codes off; relock starts from a railed vctrl.
     - high
     - Stiff preset in lpf, on only while ``preset`` is high; a wait of 150 reference cycles on
       every entry to the search.
     - Bench ``preset`` (row ``preset_time``): vctrl from 0 V and from vdd to within 5 mV of vmid
       inside 150 cycles at every corner. The relock case of the logic bench: pending ``logic``.
   * - D3
     - ss, N = 8: band 0 reads 55.8 at vmid but reaches 802 MHz at the window top; the 64 ± 2 test
       raises cal_fail on reachable targets.
     - high
     - The nearest band wins (neighbour counted); cal_fail only at code 0 below 64 × 0.88, code 15
       above 64 × 1.12, or no lock 8 µs after acquisition.
     - Logic bench cases and the model's cold lock at every corner — not built yet: pending
       ``logic`` and ``model``.
   * - D4
     - Four pseudo-differential stages and a twist: the common-mode latch state (p = n,
       alternating) is stable under a weak cross-coupled pair; a symmetric start never oscillates.
     - high
     - Cross-coupled pair sized so that the latch state is unstable; the ring's ``en`` start
       kick; a zero count means "kick and repeat".
     - Bench ``ringstart`` (row ``ring_starts``): started from the latch state with no kick, at
       every corner. The logic's "ring not starting" case: pending ``logic``.
   * - D5
     - A degenerated NMOS pair conducts only above ≈ 0.75 V: a third of the window has Kv = 0 and
       at ff, N = 5 band 15 bottoms out at ≈ 547 MHz.
     - high
     - Complementary v2i (NMOS and PMOS transconductors, currents summed).
     - Bench ``v2i`` (row ``tuning_monotonic``) at both window ends, −40 and 125 °C; ring bench
       ``kv_end_min_mhz_per_v`` (row ``kv_ends``) and the range rows.
   * - D6
     - With real MIM units and the switch's off-state residue the band ratio is 1.48, short of
       1.6; after extraction 1.0–1.15; lock points at the window ends.
     - high
     - Unit ≈ 2 × 2 µm against the fixed node capacitance with 10 fF ``cw*`` loads; schematic
       ≥ 880 MHz at ss and ≤ 455 MHz at ff; lock points inside 75 % of the window.
     - Ring bench: rows ``range_low``, ``range_high``, ``band_overlap``; vctrl at the 500/800 MHz
       points printed. The extracted ring: pending ``ring-layout``.
   * - D7
     - The reference stops while locked: dn stays set, vctrl falls 3.8 V/µs and STATUS still shows
       lock.
     - medium
     - A watchdog in the ``fb`` domain clears lock and sets lol and ref_lost.
     - Logic bench "reference stops and returns": pending ``logic``.
   * - D8
     - CI at the plan's minutes: ≈ 355 CPU-min with faults, ≈ 178 min on 2 cores (limit 120).
     - high
     - Budget ≤ 180 CPU-min: loop 1.0 µs, quad 0.6 µs a band, buffer 100 cycles, faults on short
       benches.
     - The CPU record ``doc/cpu.rst`` from the CI run: not met yet (75 min wall on 8 cores;
       the loop bench about 35 CPU-min a corner in its two-run form, the buffer and quad
       mismatch sets about 65 and 80 CPU-min).
   * - D9
     - ss: Icp·R × 1.30 and Kv × 1.1 give fc 5.2 MHz and 53.9° of phase margin.
     - medium
     - C2 ≈ 0.6 pF (pole near 8 fc).
     - The model's phase-margin row at every corner and N: pending ``model``.

Second review (R1–R5)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The transistor loop runs only at N = 8, where loading N − 1 = 7 equals counting down from 0
       without a load: a dead, slow or swapped load path passes every row, and a part asked for
       500 MHz locks at 800 MHz.
     - high
     - The divider's block bench counts input cycles per fb cycle for N = 5, 6, 7 and 8 at
       N × 100 MHz and 15 % above, at every corner.
     - Bench ``div`` (row ``div_counts``: no wrong count; row ``div_fmax``).
   * - R2
     - The band is held after lock; a part locked at −40 °C and 1.89 V that warms to 125 °C at
       1.71 V drifts further than the band's reach, vctrl rails and lock is lost.
     - high
     - The band's reach (the starved share of the ring) is sized for the drift at each process
       corner.
     - Bench ``drift`` (row ``drift_margin``): band chosen at each temperature and supply extreme,
       held, target inside the window at the other.
   * - R3
     - The plan's top netlist left cp_en and quad_en unconnected: the pump runs during the band
       search and pulls vctrl off vmid.
     - high
     - The top netlist drives cp's ``en`` from cp_en, integ's from quad_en, the other blocks'
       from bias_en (the ring's from ring_en).
     - Bench ``cpen`` (row ``cp_en_off``): preset high, cp_en low, fb off frequency; vctrl stays
       at vmid.
   * - R4
     - The quadrature row passes with the correction dead or reversed, since the ring is
       symmetric: the bench does not show the sign.
     - high
     - A known load on stages 1–2, then on 3–4, measured with correction off and on.
     - Bench ``quadtrim``, figure ``trim_removed_pct`` (row ``quad_trim_removed``): a dead or reversed loop fails.
   * - R5
     - A write of a new N while running does not restart the search: locked at N = 5 with
       auto-relock off, a write of N = 8 leaves the band at ≈ 575 MHz; a change during the
       search compares counts of two N and raises a false cal_fail.
     - medium
     - An accepted write that changes N clears lock and all stored counts and restarts at the
       wait before the search, whatever auto-relock says (written into the logic's rules, ``doc/logic.rst``).
     - Logic bench cases "N changed in lock" and "N changed during the search": pending
       ``logic``.
