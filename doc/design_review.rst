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
     - Logic bench (row ``logic_bench``), cases with counts far above and below 64.
   * - D2
     - The preset divider within an 11 µA budget is ≥ 40 kΩ Thevenin: τ ≈ 1.2 µs on C1; the first
       counts read 7–15 % slow and the search ends two codes off; relock starts from a railed vctrl.
     - high
     - Stiff preset in lpf, on only while ``preset`` is high; a wait of 150 reference cycles on
       every entry to the search.
     - Bench ``preset`` (row ``preset_time``): vctrl from 0 V and from vdd to within 5 mV of vmid
       inside 150 cycles at every corner. The relock cases of the logic bench (``logic_bench``).
   * - D3
     - ss, N = 8: band 0 reads 55.8 at vmid but reaches 802 MHz at the window top; the 64 ± 2 test
       raises cal_fail on reachable targets.
     - high
     - The nearest band wins (neighbour counted); cal_fail only at code 0 below 64 × 0.88, code 15
       above 64 × 1.12, or no lock 8 µs after acquisition.
     - Logic bench cases between bands and at the end bands (``logic_bench``); the model's cold
       lock at every corner (``cold_lock``).
   * - D4
     - Four pseudo-differential stages and a twist: the common-mode latch state (p = n,
       alternating) is stable under a weak cross-coupled pair; a symmetric start never oscillates.
     - high
     - Cross-coupled pair sized so that the latch state is unstable; the ring's ``en`` start
       kick; a zero count means "kick and repeat".
     - Bench ``ringstart`` (row ``ring_starts``): started from the latch state with no kick, at
       every corner. The logic bench's "ring does not start" case (``logic_bench``).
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
     - Ring bench: rows ``range_low``, ``range_high``, ``band_overlap``, ``lock_500_inside``,
       ``lock_800_inside``. The extracted ring: pending ``ring-layout``.
   * - D7
     - The reference stops while locked: dn stays set, vctrl falls 3.8 V/µs and STATUS still shows
       lock.
     - medium
     - A watchdog in the ``fb`` domain clears lock and sets lol and ref_lost.
     - Logic bench case "reference stops and returns" (``logic_bench``).
   * - D8
     - CI at the plan's minutes: ≈ 355 CPU-min with faults, ≈ 178 min on 2 cores (limit 120).
     - high
     - Budget ≤ 180 CPU-min: loop 1.0 µs, quad 0.6 µs a band, buffer 100 cycles, faults on short
       benches.
     - The CPU record ``doc/cpu.rst`` from the last CI run (budget of L6).
   * - D9
     - ss: Icp·R × 1.30 and Kv × 1.1 give fc 5.2 MHz and 53.9° of phase margin.
     - medium
     - C2 ≈ 0.6 pF (pole near 8 fc).
     - The model's ``phase_margin`` row at every corner and N.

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
     - Logic bench cases "N changed in lock" and "N changed during the search"
       (``logic_bench``).

Review of the first loop (L1–L10)
---------------------------------

The built loop was read against the specification with hand calculation and short scripts, and
its figures were checked against the sign-off run's own waveforms at tt and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The filter was sized for Kv = 250 MHz/V; the ring bench measured 364 (tt) and 422 (ff) at
       the 800 MHz point, so the bandwidth is ≈ 5.7 MHz at tt and the phase margin ≈ 54° at ss.
     - high
     - R, C1 and C2 re-derived from the local gain at each N's lock point on the flattened ring
       (R 5.22 kΩ, C1 32.8 pF, C2 0.63 pF, ``doc/notes/lpf-lock-point-gain.md``); the project
       rows ``kv_800_design`` (tt) and ``kv_800_fast`` (ff) hold the gain the filter is designed
       for. On the drawn ring (339 MHz/V at tt) R was re-derived to 5.42 kΩ, and the window of
       ``kv_800_design`` moved with it to 310–362 MHz/V.
     - The model's ``bandwidth`` and ``phase_margin`` rows at every N and corner; ring bench
       rows ``kv_800_design``, ``kv_800_fast``.
   * - L2
     - The tuning curve is concave: the upper half of the window gains 0.2–0.4 of the lower half,
       so the loop gain moves 3–15 times with the lock point. With the nearest band, the ss
       800 MHz point sat in band 2's flat top (≈ 44 MHz/V) and the settling run was still
       321 ps off after 1.0 µs; at tt band 6 put it at 1.35 V (≈ 30 MHz/V), 533 ps off.
     - high
     - The ring's starved switches widened for headroom at the top of the window, and the v2i
       shaped (a second NMOS transconductor that steepens only the top,
       ``doc/notes/v2i-shaping.md``). The model evaluates each N at its lock point and, for the
       same band, at the control window's two ends (``pm_ends_deg``, ``bw_ends_mhz``), which
       bound the drift case. Icp set by band is not needed with the flattened curve and is not
       built.
     - Ring bench row ``kv_half_ratio`` (upper to lower half gain, at least 0.5, at every
       corner); the model's ``phase_margin`` and ``bandwidth``; model test
       ``test_window_ends_take_the_gain_there``.
   * - L3
     - The transistor run starts 1–2.6 % off frequency, so its spur and deterministic jitter are
       the pull-in's, and ``spur_dbc`` fits a line plus the tone.
     - high
     - The run starts in lock from a preset corrected by pre-runs (I within 0.05 % of 800 MHz,
       printed), holds six locked cycles, then takes a 100 ps step. The spur is taken over whole
       reference periods with a cubic trend removed. When the locked stretch is off frequency or
       its edge errors drift, the bench prints no spur, jitter or model comparison.
     - ``tests/test_meas.py``: a quadratic pull-in reads far below −80 dBc, a frequency offset
       fails, a known tone reads within 1 dB. Loop bench rows ``ref_spur``, ``det_jitter``.
   * - L4
     - The 107 ps static phase offset: the pump nets −12 fC a cycle at zero error from the PFD's
       output edges, which also sets the ripple once locked.
     - high
     - Each dummy gate is its out gate through three inverters, so both steering pairs switch
       make-before-break and their common-node charge goes to dum, never to vctrl
       (``doc/notes/loop-static-phase-offset.md``).
     - Bench ``pumpq`` (row ``pump_net_charge``, at most 5 fC over the window at every corner);
       bench ``pfd`` (row ``pfd_order``, which replaces ``pfd_skew``); loop bench
       ``lock_typical``.
   * - L5
     - The DC operating point fails gmin and source stepping at ss and some tt points, and the
       pseudo-transient start outlasts the bench: no ss figure, and the ring rows not reproduced.
     - high
     - The operating point is solved with the ring's taps held at the kicked state (``.ic``
       without ``uic``), the state ``ring_en`` low already holds; the v2i bench keeps the ring on
       a bench supply held at 0 V.
     - Every ring, drift and v2i figure at tt, ss and ff in the sign-off run.
   * - L6
     - CI took ≈ 500 CPU-min, ≈ 275 of them in the time-outs of L5: over 4 hours on 2 cores.
     - high
     - Whole ``.ci/run`` ≤ 200 CPU-min, no run over 20 minutes, loop ≤ 20 CPU-min a corner, a
       mismatch sample ≤ 3 CPU-min.
     - ``doc/cpu.rst``, from the last CI run on a clean clone.
   * - L7
     - The drawn ring will likely miss 800 MHz at ss: the schematic's ss top (964 MHz) leaves
       17 % for extraction, against an expected 5–45 %.
     - high
     - The schematic's ss top raised above 1000 MHz (``doc/notes/ring-top-at-ss.md``) with the
       project row ``range_high_schematic`` tightened to 1000 MHz, while the ff bottom stays
       below 500 MHz.
     - The drawn ring's row ``drawn_ring_top`` (901 MHz at ss, extracted) and the ring bench's
       range rows on the extracted ring; the schematic-margin rows were retired once the ring
       was drawn.
   * - L8
     - The settling run's behavioural oscillator follows vctrl at once and leaves the v2i's gate
       capacitance off vctrl: 4.5–6° of phase margin unaccounted.
     - medium
     - The model bench fits a first-order lag from a vctrl step and measures the v2i's input
       capacitance at the corner. Both go into the settling run and the model.
     - The model's ``phase_margin`` (lag and capacitance counted); loop bench ``lock`` at every
       corner from the settling run.
   * - L9
     - ``ring.sp`` and ``drift.sp`` wrote the previous slot's frequency when a ``meas`` failed.
     - medium
     - Every result is set to an impossible value before its ``meas``; an unchanged result, or
       crossings outside the slot, stop the run with exit 1.
     - Ring and drift benches (their failure paths checked in scratch runs).
   * - L10
     - Block files began with long descriptions; the top netlist said the four taps see equal
       loads; an empty file at the root.
     - low
     - Every block file begins with a title a few words long, with the reasons for sizes beside
       the devices. The design descriptions moved to the datasheet's block sections, the top
       netlist states the taps' loads as they are, and the empty file is gone.
     - Read in the block files and ``doc/datasheet.md``.

Review of the band choice (B1–B5)
---------------------------------

The band search's rule was changed from "the code nearest 64" to "the slowest code reaching the
target at vmid", because the concave tuning curve put the tt and ss lock points in the flat top
of their bands (L2). One fresh reviewer read the change against the specification, by hand
calculation; its findings follow. The rule is a workaround for L2, to be revisited once the
tuning curve is flattened.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - A 64-cycle count reads floor or ceil with the phase, so "64 or more" accepts a band up to
       1.6 % slow at vmid, whose lock point is back in the flat top.
     - high
     - The logic accepts a band at a count of 65 or more (``doc/logic.rst``).
     - Logic bench: a band whose true count is 63.5, at both start phases (``logic_bench``).
   * - B2
     - The ``cal_fail`` limits (× 0.88, × 1.12) assume a symmetric reach; the measured reach is
       +1.6…6.6 % above vmid and −12…−28 % below. At ff, N = 5, band 15 counts ≈ 81 and raises
       ``cal_fail`` although 500 MHz is reachable.
     - high
     - At code 0 or 15 the logic counts again with the preset at the window's top or bottom
       (``doc/logic.rst``).
     - Logic bench: N = 5 at ff locks; band 15 counting 90 and code 0 counting 60 give
       ``cal_fail`` (``logic_bench``); the model's ``cold_lock`` at every corner.
   * - B3
     - At ss the step from band 1 to band 2 is 9.3 %; a lock point one step below vmid sits 11 %
       into the window, 4 % from its bottom, and cooling after lock can take it out.
     - medium
     - The ss band step was not narrowed. The drift bench takes the band chosen at each
       temperature and supply extreme and holds it at the other, and its row covers the room
       left to the window's ends.
     - Drift bench (row ``drift_margin``) and ring bench (``lock_800_inside``,
       ``lock_500_inside``) at every corner.
   * - B4
     - The loop gain still moves ×0.35…×2.5 over the chosen points (ff, N = 5, ≈ 388 MHz/V).
     - medium
     - Icp by band is not built. The flattened curve (L2) and the re-derived filter (L1) bring
       Kv/N within a few percent over N at each corner, and the model checks each N.
     - The model's ``bandwidth`` and ``phase_margin`` at each N's lock point and at the window's
       ends (``pm_ends_deg``).
   * - B5
     - The search steps on "count above 64" while the choice takes "65 or more": a code reading
       exactly 64 sends the search the wrong way.
     - low
     - One test (65 or more) for the step, the neighbour and the choice (``doc/logic.rst``).
     - Logic bench cases with codes reading exactly 64 and 65 (``logic_bench``).

Review of the ring layout plan (LR1–LR12)
-----------------------------------------

The layout plan (floorplan, node routing, MIM orientation, expected node capacitance) was read
against the specification, ``spice/ring.sp`` and signoff's drawn-layout rules before the script
was written. One DRC probe (three MIM units, two bottom-plate islands) was run through the kit's
KLayout deck and Magic's full rules; no simulation was run for the review. The script was then
written to the plan as fixed here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - LR1
     - Units of different bits at the plan's 0.84 µm capm gap fail capm.2b (bottom plates
       1.2 µm apart) and capm.11 (other met3 1.34 µm from capm).
     - high
     - One met3 island a bit (bit 3 in two rows of four, bit 2 in one row, bits 1 and 0 in the
       first row), 1.48 µm between islands, 0.84 µm inside one; via2 only in island gaps or on a
       tab.
     - ``signoff run signoff/ring.toml``: ``drc`` (KLayout deck and Magic full rules).
   * - LR2
     - Stages at the corners with inputs and outputs on opposite edges cannot have straight
       links.
     - high
     - The stage cell takes its inputs on one edge and gives its outputs on the adjacent edge,
       so the four rotated stages sit at the corners and each link runs straight along a side
       with its banks outward of it.
     - LVS; node wiring from the extracted netlist (o45p/o135p 34.6 fF, the others within
       13 % of it, the kick and its dummy on o0 and o90 included).
   * - LR3
     - The plan's node budget was wrong (a full bank is about 185 fF, the off residue 15 to
       17 fF, wiring 8 to 14 fF), so the range margin was not shown.
     - high
     - Extracted early and measured: the first drawing gave 40.6 fF of wiring on o45p and
       835 MHz at ss; the stage's tracks were cut and spaced (``doc/notes/ring-layout-parasitics.md``).
     - Row ``drawn_ring_top`` at tt, ss and ff; the ring bench's range rows on the extracted
       ring.
   * - LR4
     - With straight links and one twist, stage 2's physical op carries o90n; labels by cell
       pin would fail LVS or flip the Q sign, and the dummy kick would not mirror the kick.
     - medium
     - Tap names are labelled by net from the netlist (o90n on stage 2's op); the dummy is
       drawn as the kick's mirror image, so ``spice/ring.sp`` puts its NMOS on o90n and its PMOS
       on o90p.
     - LVS (222 devices, 19 ports); the quadtrim bench's correction on the extracted ring.
   * - LR5
     - Tap pins and control lines would cross a closed supply ring and the links.
     - medium
     - Band lines, vss, bias and vdd are concentric rings outside the banks (met1 band lines,
       bias on met1 and met2, vdd on met4); stage stubs cross them on higher metal. The taps
       are labelled on their link wires; en is labelled in the centre, reached from above.
     - LVS; DRC.
   * - LR6
     - p and n wires of one tap side by side at minimum space double their coupling.
     - medium
     - Link wires and input lines 1.18 µm apart; op and on tracks in the stage 0.48 µm apart.
     - Extracted p-to-n coupling: 8.4 fF on the first drawing, 4.4 fF now.
   * - LR7
     - Metal under the bottom plates raises the code-0 residue.
     - medium
     - No supply or band line under the banks; only each island's own met2 lead passes under
       the bank.
     - Row ``drawn_ring_top`` (code 0).
   * - LR8
     - Switch resistance and drain area: one wide finger doubles the drain junction.
     - low
     - Bits 2 and 3 drawn as two and four 2 µm fingers with shared drains.
     - The ring bench's range rows; LVS merges the fingers.
   * - LR9
     - LVS details: one capm a unit, top plate on the ring node, no floating plate, the dummy
       kick drawn, finger widths summing exactly.
     - low
     - Held in the script.
     - LVS.
   * - LR10
     - The centre's PMOS need their own nwell and n-tap; tap distance is in no deck.
     - low
     - Centre nwell with an n-tap row; a p-tap row under the centre NMOS and under the switch
       rows, and taps along every stage's supply buses.
     - DRC: Magic's full rules hold the 15 µm tap distance (LU.2, LU.3) and report no violation.
   * - LR11
     - Rotated stages have two gate orientations, which no simulation shows.
     - low
     - Accepted: stages 1 and 3 have gates along one axis, 2 and 4 along the other, so each
       half of the ring holds one of each.
     - None by simulation; not verified.
   * - LR12
     - The starved source nodes exceed the schematic's 1.5 fF.
     - low
     - Measured, not changed: 14.4 fF on spa/spb and 9.5 fF on sna/snb, mostly to vdd and vss
       through the 12-finger source combs.
     - The ring bench's gain rows (``kv_800``, ``kv_half_ratio``) on the extracted ring.

Review of the loop on the drawn ring (K1–K6)
--------------------------------------------

The loop on the drawn ring was read against the specification, with its figures checked against
the CI run of bb15fb5 and two independent calculations of the open loop and the quadrature. The
design review's fourth section holds the findings in full; the table keeps each one with its fix
and the test or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - Random jitter 31.4 / 27.9 / 29.4 ps at tt / ss / ff: the tuning path's noise (bias, v2i
       mirrors, half-bias diodes, the integrator's centre current) reaches all 16 starved sources
       through the whole static gain, 99 % of the total.
     - high
     - Two paths from vctrl (doc/notes/tuning-path-split.md): each starved source split into a
       fast third on the halves' lines and a slow two thirds on a common line behind a 10 MΩ
       filter (pole near 20 kHz, bypassed while ``lock`` is low); a fast core at twice the
       current into copy ratios of 4 and 8; filtered bias inputs; the loop filter re-derived on
       the fast gain.
     - Model bench ``rj_ps`` (row ``random_jitter``) with its split by source at tt, ss and ff;
       ring range, overlap and gain rows; ``drift_margin``; ``bandwidth`` and ``phase_margin``.
   * - K2
     - ``model_agreement`` misreferenced: the transistor run was still pulling in when the step
       came.
     - high
     - The step response is the difference of a stepped and an unstepped transistor run from the
       same state, side by side, and the model's likewise (doc/notes/model-step-agreement.md).
       Then three attempts on the model's dynamics at ss, none adopted: the lag run's local gain,
       a second pole on the fast path (none below 10 MHz), and steps of −100 and +50 ps that
       show the transistor answer at ss is not linear in the step (its odd part against the
       model: 9.7 %). The row stays pending at ss (31.5 % in the CI run of 8d749a9, 30.4 % in the CI
       run of fc19dec).
     - Loop bench ``model_error_pct`` (row ``model_agreement``) at every corner; unit tests of the
       differencing (tests/test_loopdeck.py).
   * - K3
     - The ring's own noise was estimated on typed device sizes that were not the ring's.
     - high
     - Every noise copy (ring devices, replica sources, the divider's output stage) is taken from
       the netlist the bench simulates (tools/netcopy.py); a source on one half counts through
       that half's share of Kv; the replica's own noise is counted once, as a ring device.
     - tests/test_noise_copy.py; the model bench's split by source at every corner.
   * - K4
     - Γ_dc −0.152 against Γ_rms 0.306 (ring of bb15fb5).
     - medium
     - The drawn ring of d3c5d85 read Γ_dc −0.008 / −0.010 / +0.014 at tt / ss / ff, so the
       split kept each stage's pull-up and pull-down and no rebalancing was done. On the split
       ring the model bench reads Γ_dc −0.049 / −0.069 / −0.091 (Γ_rms 0.431 / 0.592 / 0.595;
       CI run of 8d749a9): the aim of 0.05 is missed at ss and ff and stays open in
       ``signoff/pending``. The ring's own flicker is a small share of the jitter there (the
       tuning path and the pump dominate), so it was not taken up in this issue.
     - Model bench: Γ_rms and Γ_dc printed at every corner.
   * - K5
     - The tuning-curve plot labelled the extracted ring "schematic".
     - low
     - The label comes from the sign-off configuration: a cell with a layout key is extracted
       (tools/plots.py).
     - tests/test_plots.py.
   * - K6
     - Phase margin 0.7° above its row at ff; bandwidth 3.0–3.2 MHz at ss.
     - medium
     - The filter on the fast gain (zero at fc/8) gives the phase margin its room. Holding
       Kf·Icp·R within ±10 % over the corners is not built: the stretch row
       ``bandwidth_corners`` stays missed and is listed in ``signoff/pending``.
     - Model ``phase_margin`` at every N, corner and window end; stretch row
       ``bandwidth_corners``.

Review of the tuning-path split (TP1–TP13)
------------------------------------------

Before any circuit changed, one fresh reviewer read the proposal (doc/notes/tuning-path-split.md)
against the specification, by hand calculation and short scripts on the parameter files of the
CI run of d3c5d85; no circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - TP1
     - An acquisition time constant of 0.5 µs leaves vctrl outside the window (0.12 V at ss,
       N = 7): the loop settles faster than the slow line follows.
     - high
     - Acquisition on the whole static gain: the slow filter bypassed while ``lock`` is low,
       and the pump at 3 of its 10 fingers (``cp_acq_ratio``), so the loop's gain is the same in
       both states.
     - Model: ``acq_vctrl_min_v`` / ``acq_vctrl_max_v`` per N printed in the model bench's log;
       ``cold_lock``; the logic bench's cold starts and relocks.
   * - TP2
     - The doublet cost 8.5–9.3° of margin in acquisition.
     - medium
     - Removed with TP1: no doublet while ``lock`` is low.
     - Model ``pm_acq_deg`` and ``phase_margin``.
   * - TP3
     - The budget started from an old split and left out the bias block and the replica.
     - high
     - The budget is re-based on the model bench's split by source (K3).
     - Model bench split at tt, ss and ff.
   * - TP4
     - The trim's noise estimate was 3 to 4 times its budget.
     - medium
     - The trim inputs' diodes and copies at 16 times their former gate area; the integrator's
       tail on a filtered line. The output mirrors were not resized.
     - The split's trim and integrator lines.
   * - TP5
     - The pump's noise is mostly its reference's, so a larger Icp does not cut it.
     - medium
     - Icp stays 100 µA; R carries the gain. The pump's reference is not filtered.
     - Model: the pump's jitter share.
   * - TP6
     - K6 not addressed.
     - medium
     - As K6.
     - As K6.
   * - TP7
     - A 250 µA pump would miss ``pump_power``, ``cp_current`` and ``cp_ratio``.
     - medium
     - Icp kept at 100 µA, R raised to 17.3 kΩ; the pump's rows stand unchanged.
     - Pump rows at every corner.
   * - TP8
     - The copies' headroom at the ss window top.
     - medium
     - The new diodes keep the former half diodes' geometry (4/0.3 PMOS, 1/0.3 and 2/0.3 NMOS)
       and the copies their lengths; at ss, 125 °C and vctrl 1.31 V the fast copy xmt12 keeps
       0.12 V above its saturation voltage.
     - v2i bench ``tuning_monotonic`` at every corner; ring range and gain rows.
   * - TP9
     - Mixing voltages rather than currents in the model.
     - medium
     - With TP1 the mix is used only in lock, for small deviations.
     - ``model_agreement``.
   * - TP10
     - Leakage and injection at the slow filter's switches.
     - low
     - Transmission gates; the disable switches on the diodes' side of the resistors. The
       v2ilock bench then measured the lock edge's step at 0.42 to 0.68 % of the tuning current,
       far above the hand estimate. Slow gates with minimum-width switches met its row but moved
       the running ring by 1.5 % between the two states, so they were not adopted; the row stays
       missed (doc/notes/v2i-lock-edge.md).
     - v2ilock bench, row ``v2i_lock_step`` (tt, ss, ff), listed in ``signoff/pending``.
   * - TP11
     - Static benches must bypass the slow filter.
     - low
     - Every static bench ties ``lock`` low; the model bench's ISF, lag and noise decks and the
       loop bench's transistor runs tie it high.
     - Ring and drift rows.
   * - TP12
     - Three fault patches touch rewritten files.
     - low
     - Regenerated.
     - The faults of ``signoff run``.
   * - TP13
     - C2 is mostly the v2i's gate capacitance.
     - low
     - The lpf has no C2 capacitor; the model takes the v2i's capacitance from the bench at
       every corner.
     - Model ``phase_margin``.

Review of the two-path tuning path (M1–M6)
------------------------------------------

The landed two-path design was read against the specification by hand calculation, and its
figures were checked against a whole CI run of 8dac841 on a clean clone, two pairs of transistor
runs of the whole top across the lock edge and a one-resistor noise deck. M3, M5 and M6 were
taken up first; M1, M2 and M4 stay open until the runs of the next piece of work, and each of
them has its rows listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - No run crosses the lock edge: the v2i's bypass switches step the ring by 0.42 to 0.68 %
       and ``lock`` is reported ahead of a walk of 50 to 110 ps.
     - medium
     - Open: charge-cancelled bypass, the logic's second clean count before ``lock``, a row on
       the peak edge error after the mode change.
     - Open; ``v2i_lock_step`` and its crossing are in ``signoff/pending``.
   * - M2
     - The band rule puts the lock point low in the window: at ss, 1.71 V, −40 °C, N = 5 it
       locks at 0.357 V, and a warm-up at a fixed supply runs out of the window.
     - high
     - Open: the nearest-count rule and drift ramps at a fixed supply.
     - Open; ``crossing-ring-ss_cold`` is in ``signoff/pending``.
   * - M3
     - The filter has no C2 of its own: the second pole is the v2i's gate capacitance.
     - high
     - A 13 µm cap_mim_m3_1 C2 on vctrl (about 0.36 pF), R 6.50 kΩ and C1 52.6 pF on a 250 µA
       pump (design note "Filter: a kit C2 on a stronger pump", section As built); one fresh
       reviewer read the proposal before any circuit changed (P1–P11 below).
     - Model ``phase_margin``, ``bandwidth`` and ``rj_ps``; loop ``ref_spur``, ``det_jitter``
       and ``power``; the pump's rows at tt, ss and ff.
   * - M4
     - The loop's static error is never run at the crossings; the PFD's up pulse is 23 to
       43 ps wider than dn.
     - medium
     - Open: the width traced to its stage, the static error at the crossings, a row on the
       leakage into vctrl.
     - Open; ``crossing-pfd-ss_cold`` and ``crossing-preset-ff_hot`` are in ``signoff/pending``.
   * - M5
     - Random jitter counted the tuning path from S + K/f fits, which cannot follow a filtered
       group, and left out every res_xhigh_po body, which ngspice's ``.noise`` makes noiseless.
     - medium
     - Each group's tabulated spectrum, and the pump's, integrated through the closed loop;
       each xhigh_po body's 4kT/R counted through the transfer of 1 A across it (design note
       "Jitter counted from the tables"). The pump's table of the noisier side read 5.9 ps at
       tt, where its fit read 3.1 ps; counted as Iup − Idn with both sides on (P1), it reads
       1.39 ps in the CI runs of 773442e and 237c578.
     - Model bench ``rj_ps`` and its split by source at tt, ss and ff; tests of a known low-pass
       table, of two equal bodies and of a missing body.
   * - M6
     - The loop bench passed its 20 minutes at tt and ff in a whole CI run, and the run took
       294 CPU-min.
     - high
     - The loop bench sweeps only the faster half of the bands, runs the ring at the lock point
       without the ISF kicks and beside the other block decks, starts its pre-runs from the
       ring's frequency with the real divider and lock high, and runs its decks on KLU; every
       transient deck of the ring, the PFD and the pump runs on KLU (design note "Loop bench:
       the CI budget"). Open: in the CI run of 237c578, on the 250 µA pump, the loop bench took
       7.6 to 9.0 minutes and 10.4 to 12.3 CPU-min a corner, and the whole run 159 CPU-min
       (180 and 232 in two runs of the same figures on a busier host; ``signoff/pending``,
       cpu-budget).
     - ``doc/cpu.rst`` from a whole CI run.

Review of the filter's C2 proposal (P1–P11)
-------------------------------------------

Before any circuit changed, one fresh reviewer read the proposal for review M3 (the design note
"Filter: a kit C2 on a stronger pump", section Proposal) against the pump, filter, v2i, bias and
top netlists, the pump's benches and rows, the logic and the model bench, by hand calculation, a
small linear loop and one ``.noise`` deck of the bias block and pump at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The pump's noise would not reach 1.9 ps: the up side is 95–99 % the bias block's noise and
       the dn side 20–54 % the NMOS reference's, and the proposal left both. The model also
       counted one side alone, while in lock both are on through the reset pulse and the noise
       common to both cancels.
     - high
     - The model bench measures the noise of Iup − Idn with up and dn both on. The NMOS
       reference is fed from the PMOS one, and it and the NMOS sources are 13/1 µm. The pump's
       in-band jitter at tt went from 3.07 ps (one side) and 2.75 ps (both on) to 1.05 ps.
     - Model bench: the pump's line of the jitter by source at tt, ss and ff. Tests on stand-in
       blocks: a noise common to both sides leaves only the other side's noise.
   * - P2
     - The preset charging 49 pF misses its 150 cycles (about 213 at ss); a divider stiff
       enough draws 0.48 mW against the 0.2 mW row.
     - high
     - No row and no wait changed. vmid comes from a light divider and two class-AB source
       followers on C1, biased from replicas on vmid; the end levels from the former divider
       with a helper transistor for the far rail. 74 / 121 / 116 cycles at ss for the three
       levels, 0.106 mW at ff.
     - Preset bench at tt, ss and ff; the model's cold lock at every N.
   * - P3
     - pump_net_charge and pump_lock_edge tighten 2.5 times in time at 250 µA.
     - medium
     - The rows stay as they are, decided before the change. The steering gates and the follower
       were redesigned for them (P4, P7), and the seven locked fingers run through replica
       cascodes into dum while lock is low (design note "Filter: a kit C2 on a stronger pump",
       section "Lock edge and net charge at 250 µA"). The follower's mirror loads are lvt, the
       PMOS source's degeneration shorter and the PMOS steering gates inv_8, so the PMOS cascode
       stays in saturation at the window's top (section "Net charge at the window's top"). In
       the CI run of 237c578 the lock edge reads 5.0 / 2.5 / 4.0 fC and the net charge at zero
       error 2.7 / 4.4 / 3.6 fC at tt / ss / ff.
     - Benches ``pumpq`` and ``cplock`` at tt, ss and ff.
   * - P4
     - The steering cells drive 2.5 times their load, and the edges grow more unequal.
     - medium
     - Each steering gate is a nor2_2 or nand2_2 and an inv_4; the PMOS and NMOS out switches
       switch within 25 ps of each other. No or2 or and2 of any size met the net charge row.
     - ``pfd`` (its outputs drive the new cells: pfd_width 28.3 ps at tt), ``pumpq``,
       ``cplock``.
   * - P5
     - Headroom: rp and rn, the lock switches, the acquisition gates, the 1:2.5 copy's ratio.
     - medium
     - rp unchanged (the PMOS reference stays at 10 µA), rn 8.1 kΩ, lock switches 40 and 15 µm,
       acquisition gates 10/20 µm, and always-on switches at the lock switches' current density
       in the references and the always-on fingers. No 1:2.5 copy: the references and fingers are
       integer counts of one finger.
     - cp bench at tt, ss and ff, at −40 and 125 °C: cp_ratio 1.53 % at ff, cp_current 8.10 %
       at ss.
   * - P6
     - The cp bench, the rows' abouts and both fault patches hard-code today's pump and filter.
     - medium
     - 250 µA and 25 × ib in the bench and the abouts; both patches regenerated.
     - The faults: the cp bench with the steering fault at tt, ss and ff, the model bench with
       the resistor fault at tt.
   * - P7
     - The dum follower with 10 µA tails on 4 pF recovers in 25 ns, longer than a cycle.
     - medium
     - 50 µA tails on 4 pF; 25 µA tails left the lock edge's kick at 29 fC at tt.
     - ``pumpq``, ``cplock``, ``cpen``.
   * - P8
     - Power is under-counted: pump_power about 0.75–0.8 mW against 0.5.
     - low
     - Every item counted: pump_power reads 0.73 mW at tt and is listed in
       ``signoff/pending`` (the row is not re-budgeted here).
     - pfd bench ``pump_power``; loop bench power at tt.
   * - P9
     - 45 µm MIM units exceed the kit generator's 30 µm.
     - low
     - C1 of 16 stacked pairs of 28.5 µm, C2 one 13 µm cap_mim_m3_1 with its bottom plate on vss.
     - The lpf netlist; the model's C1 and C2 at each corner.
   * - P10
     - The model leaves out the pump's capacitance on vctrl.
     - low
     - The filter's AC deck carries the pump (enabled, idle): C2 reads 0.45 pF at tt.
     - Model ``pm_deg`` and ``pm_ends_deg`` at every corner; a test on stand-in blocks.
   * - P11
     - cp_en settles about four times longer with the larger gate lines.
     - low
     - The gate lines stay live while en is low; en parks the out switches, and two small
       switches hold pc and nc at dum. In a static step deck at tt Iup is within 2 % 20 ns after
       en rises, and Idn is at 79 % after 20 ns and within 2 % after 120 ns; the former pump's Idn
       was at 50 % and 84 % after 20 and 50 ns.
     - A cp_en step deck by hand (design note "Filter: a kit C2 on a stronger pump"); ``cp_off``
       and ``cpen`` at every corner.

Review of the locked state (S1–S6)
----------------------------------

One reviewer read the pump, PFD, filter, the v2i's slow lines, the loop bench and the model
against the logs of a whole CI run of 7fe82e1 on a clean clone, and held-out reruns checked each
finding. The fixes were measured with ``signoff sim`` of the named benches (schematic blocks,
extracted ring) and hand reruns of the benches' decks.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The transistor runs do not start in lock: the unstepped run at ss walks from −40 to
       −57 ps while the pump takes 5.3, then 10.0 fC a cycle. The band bank's floating plates
       charge, and ``lock`` is tied high from t = 0.
     - high
     - Each off unit's plate has a 0.42/0.15 µm PMOS keeper to its ring node, gate on its bit,
       drawn by the ring's layout script (design note "ring: keepers for the off units' bottom
       plates"). The keeper ties the plate to the node, not to a rail, because the plate swings
       about ±0.75 V and a rail tie would forward-bias the junctions. The pre-runs start with
       ``lock`` low and a flop clocked by the reference raises it. Row ``lock_transistor`` and
       check ``lock_transistor_drift`` (3 ps over the record). Open: the runs still walk 17.2,
       4.9 and 48.4 ps at tt, ss and ff, now from the lock edge's step on the slow lines (review M1, design
       note "Loop bench: the transistor runs walk after the lock edge"), so the rows that rest
       on the transistor runs stay in ``signoff/pending``.
     - Ring bench at tt, ss and ff; ``signoff run signoff/ring.toml`` (SIGNOFF PASS); the loop
       bench with its transistor runs (``make loop``) at tt, ss and ff.
   * - S2
     - The step's tail at ff sticks between −10 and −30 ps; read at first as a low-gain band of
       the PFD and pump.
     - high
     - Refuted as a circuit band; it is the simulator's (S4). The up and dn paths were matched
       on what reaches vctrl: ``pfd_width`` reads 9.97 / 10.56 / 8.57 ps at tt / ss / ff, was
       about 28 ps (design note "pfd: up 28 ps wider than dn at zero error").
     - pfd bench at tt, ss and ff; ``pump_linearity``.
   * - S3
     - The model's undershoot tail at ss and ff asks for about 18 % more charge a cycle than the
       transistor loop's; the slow path's share and time constant come from an AC fit with the
       ring as a static load.
     - medium
     - The slow line was measured on the running ring at ss (``benches/slowline.py``): 11.71 µs
       against the fit's 10.88 µs. A 10 % change of slow_tau moves the model's tail by less than
       0.1 ps, so it is not the cause and the parameters stay. The fifth attempt is recorded in
       the design note "Model against transistors"; ``model_agreement`` stays in
       ``signoff/pending``.
     - ``benches/slowline.py`` at ss (outside CI), with its tests.
   * - S4
     - The pump's charge a cycle carries up to ±2 fC of time-step error at the benches' 20 to
       25 ps steps.
     - high
     - Every deck whose figure rests on the pump's charge takes ``chgtol=3e-17``, chosen by
       measurement as the cheapest setting whose charge table is straight within 8 % (design
       note "Pump decks: the charge tolerance", with every figure and its cost before and
       after). Row ``pump_linearity`` (model bench): 9.6 / 9.1 / 15.2 % at tt / ss / ff. The
       loop bench at this setting runs past 60 % of its time-out, so the sign-off run stops after
       its settling run and ``make loop`` runs the rest.
     - Model bench ``pump_linearity`` at tt, ss and ff; ``pumpq``, ``cplock``; the loop bench.
   * - S5
     - At ff the transistor peak lies on a flat stretch; the peak alone can't settle the
       comparison.
     - low
     - The record runs to the model's peak cycle plus five, and the bench prints the tail's
       charge beside the peak.
     - Loop bench (``make loop``).
   * - S6
     - The settling run ends before the loop has settled: the lock row reads a tail.
     - medium
     - The settling run starts with the reference on the computed feedback edge and runs
       1.2 µs. The bench prints the drift of its last 20 cycles (row ``settle_drift``, 2 ps) and
       gives the lock error only once that holds: drift 0.39 / 1.29 / 0.20 ps and static offset
       +2.6 / −15.1 / +11.2 ps at tt / ss / ff (design note "Loop bench: the settling run read a
       tail as the lock error").
     - Loop bench at tt, ss and ff.
