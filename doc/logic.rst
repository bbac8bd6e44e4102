Avequad control logic
=====================

``avequad_ctrl`` starts the loop from reset, picks the ring's band, watches lock and gives you a
small register port. It is synthesisable SystemVerilog in ``rtl/`` (``rtl/files.f`` lists the
files, top last) and runs on the 100 MHz reference ``clk_ref``. Only two small blocks run on the
divided clock ``fb``: the 4-bit Gray counter of the frequency counter and the reference watchdog.
A part out of reset starts by itself at N = 8; you need the register port only to choose another
N or to change the defaults.

The logic is built from these modules:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - module
     - function
   * - ``seq``
     - Sequencer: wait, band search steps, kicks, acquisition, lock, loss of lock, failure.
   * - ``band_search``
     - Binary search over the 16 band codes and the final choice.
   * - ``freq_count``
     - Gray counter on ``fb``, synchronised into ``clk_ref``; 64-cycle window count.
   * - ``lock_detect``
     - ``late`` through a 2-flop synchroniser; lock and loss-of-lock rules.
   * - ``ref_watch``
     - Watchdog in the ``fb`` domain that sees a stopped reference.
   * - ``regs``
     - Register file.
   * - ``reset_sync``
     - Reset release synchroniser, one for each clock domain.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - port
     - dir
     - width
     - function
   * - ``clk_ref``
     - in
     - 1
     - 100 MHz reference clock
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low
   * - ``fb``
     - in
     - 1
     - Divided ring clock (CMOS), used as a clock only by the Gray counter and the watchdog
   * - ``late``
     - in
     - 1
     - From the PFD: high in a cycle whose edge error exceeded its threshold; asynchronous
   * - ``reg_addr``
     - in
     - 4
     - Register address
   * - ``reg_wdata``
     - in
     - 8
     - Write data
   * - ``reg_we``
     - in
     - 1
     - Write enable, sampled on the rising edge of ``clk_ref``
   * - ``reg_rdata``
     - out
     - 8
     - Read data of the register at ``reg_addr`` (combinational)
   * - ``band``
     - out
     - 4
     - Ring band code, 0 fastest, 15 slowest
   * - ``ld``
     - out
     - 3
     - Divider load value, N − 1
   * - ``bias_en``
     - out
     - 1
     - Bias enable, always high
   * - ``ring_en``
     - out
     - 1
     - Ring enable; low holds the start kick
   * - ``cp_en``
     - out
     - 1
     - Charge pump enable
   * - ``preset``
     - out
     - 1
     - Drives vctrl to vmid through the filter's preset path
   * - ``preset_top``
     - out
     - 1
     - With ``preset``: moves the preset to the window top (vdd − 0.4 V)
   * - ``preset_bottom``
     - out
     - 1
     - With ``preset``: moves the preset to the window bottom (0.4 V)
   * - ``quad_en``
     - out
     - 1
     - Quadrature loop enable (integrator released)
   * - ``lock``
     - out
     - 1
     - Loop locked
   * - ``lol``
     - out
     - 1
     - Loss of lock, sticky until a restart
   * - ``cal_fail``
     - out
     - 1
     - Calibration failure: the target cannot be reached

Every output except ``reg_rdata``, ``ld``, ``bias_en``, ``lock`` and ``lol`` comes straight from a
flip-flop, so the analog controls never glitch. ``lock`` and ``lol`` each pass one gate that combines the
sequencer's flag with the watchdog (see `Reference loss`_).

Start-up and lock
-----------------

All counts are reference cycles of 10 ns.

1. Reset. While ``rst_n`` is low, and while CTRL.enable is 0, the logic holds the reset state:
   ``bias_en`` high, ``ring_en`` low (the start kick pulls on the ring's first stage), ``cp_en``
   low, ``preset`` high, ``quad_en`` low. ``band`` is 8 after reset. While CTRL.enable is 0 it
   keeps its last code, and the search starts again from 8 when enable is set. At ss (1.71 V,
   125 °C) ``ring_en`` low does not stop the ring, so ``clk_i``, ``clk_q`` and ``fb`` keep
   toggling while the logic is in reset or CTRL.enable is 0.
2. Wait. ``ring_en`` rises and the logic waits 150 cycles (1.5 µs) with the preset on, so that
   vctrl settles at vmid from any start, a railed vctrl after a loss of lock included (D2). The
   wait is repeated on every entry to the search.
3. Band search. Each step applies a trial code, waits 8 cycles to settle and counts ``fb``
   edges over a 64-cycle window. The count is built from the Gray counter's synchronised
   difference in each cycle (0 to 3), added into an 8-bit window count, so counts far from 64
   read correctly (D1). A count of 65 or more means the ring is fast at vmid and keeps the
   code's bit. The search runs four binary steps from code 8, then counts the neighbour one code
   slower (clamped to 15) if it has no count yet. The slowest code that counted 65 or more wins,
   and code 0 wins if none did. The lock point then lies below vmid, in the steeper lower half of
   the concave tuning curve (B1). The same test of 65 or more serves the step, the neighbour
   and the choice (B5), and it is set at 65 because a 64-cycle window reads a true 63.2 as 64 at
   some phases.
4. Reach count. When the search ends at code 0 or 15, the logic waits 150 cycles with the
   preset at the window top (code 0, ``preset_top``) or bottom (code 15, ``preset_bottom``) and
   counts once more. A count still below 64 at code 0, or above 64 at code 15, raises
   ``cal_fail``. The band's reach is not symmetric about vmid, so fixed limits around 64 would
   fail reachable targets (B2).
5. Acquisition. ``preset`` falls and ``cp_en`` rises; ``quad_en`` rises when CTRL.quad_allow
   is set. The PFD pulls the loop in within the band.
6. Lock. ``lock`` rises after 64 consecutive cycles with ``late`` low. If it has not risen
   800 cycles (8 µs) after acquisition starts, ``cal_fail`` rises (D3).

After lock the logic keeps counting 64-cycle windows. Lock is lost when ``late`` is high in 8 of
the last 16 cycles, or when a window count is outside 62 to 66. ``lock`` falls and ``lol`` rises
and stays high. With CTRL.auto_relock set, the logic goes back to the wait of step 2 and
searches again. With it clear, the logic leaves the loop running in its band with ``lock`` low
and waits for a restart.

A count of 0 means the ring is not oscillating. The logic then pulls ``ring_en`` low for 4
cycles (a kick) and repeats the step, at most twice for a step. A third count of 0 raises
``cal_fail``.

When ``cal_fail`` rises, the logic turns the pump and the quadrature loop off, holds vctrl at
vmid with the preset and keeps the ring running. It stays there until you restart it.

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - interval
     - cycles
     - time
   * - Wait before every search, and before a reach count
     - 150
     - 1.5 µs
   * - Settling of a trial code
     - 8
     - 80 ns
   * - Count window
     - 64
     - 640 ns
   * - One search step (settle, count, two cycles to take the count and the next code)
     - 74
     - 740 ns
   * - First band change after ``ring_en`` rises
     - 224
     - 2.24 µs
   * - Search, four steps from the rise of ``ring_en``
     - 446
     - 4.46 µs
   * - Kick (``ring_en`` low)
     - 4
     - 40 ns
   * - ``late`` low before ``lock`` rises (synchroniser included: 67 after the last high sample)
     - 64
     - 640 ns
   * - No lock after acquisition starts, then ``cal_fail``
     - 800
     - 8 µs

A cold start that needs no reach count locks about 5 µs plus the pull-in time after the release
of ``rst_n``. A reach count adds about 2.2 µs.

Registers
---------

Registers are 8 bits wide. A write takes effect on the rising edge of ``clk_ref`` with
``reg_we`` high; ``reg_rdata`` shows the register at ``reg_addr`` at once.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - address
     - name
     - access
     - contents
   * - 0x0
     - CTRL
     - RW
     - Enable, auto-relock, quadrature, forced band, N (below)
   * - 0x1
     - BAND
     - RW
     - Write: the forced band [3:0]. Read: the band in use [3:0]
   * - 0x2
     - STATUS
     - RO
     - Lock and failure flags (below)
   * - 0x3
     - FCOUNT
     - RO
     - Count of the last 64-cycle window
   * - 0x4
     - BADWRITE
     - W1C
     - [0] set by a refused write; write 1 to bit 0 to clear it

CTRL (reset value 0x87):

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 64

   * - bits
     - field
     - reset
     - function
   * - [0]
     - enable
     - 1
     - 0 holds the reset state. A write that sets it from 0 to 1 restarts the sequence and
       clears lol, cal_fail and ref_lost
   * - [1]
     - auto_relock
     - 1
     - After a loss of lock, search again
   * - [2]
     - quad_allow
     - 1
     - ``quad_en`` follows the sequence only when set
   * - [3]
     - force_band
     - 0
     - Use BAND's written value and skip the search
   * - [7:4]
     - N
     - 8
     - Multiplication factor, 5 to 8; ``ld`` = N − 1

STATUS:

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - bit
     - field
     - meaning
   * - [0]
     - lock
     - Same as the ``lock`` port
   * - [1]
     - lol
     - Lock was lost (sticky)
   * - [2]
     - cal_fail
     - Same as the ``cal_fail`` port
   * - [3]
     - ref_lost
     - The reference stopped (sticky)
   * - [4]
     - searching
     - Wait, search or reach count in progress

A write is refused whole, and sets BADWRITE, when it writes CTRL with N outside 5 to 8, or
writes STATUS, FCOUNT or an address from 0x5 to 0xF. The register keeps its old value. Reads of
0x5 to 0xF return 0.

Changing N and forcing a band
-----------------------------

An accepted CTRL write that changes N clears ``lock``, ``cal_fail`` and every stored count and
restarts at the wait, whatever auto-relock says (R5). Without it, a part locked at N = 5 would
keep its band after a write of N = 8, and a change during the search would compare counts of two
values of N. A write that changes force_band restarts the same way. ``ld`` follows N at once, and
the divider loads it at its next terminal count.

With force_band set, the logic waits 150 cycles and goes straight to acquisition in the band
written to BAND. The 800-cycle lock limit still applies. A write to BAND while force_band is set
changes the band at once.

To restart after ``cal_fail`` or after a loss of lock with auto-relock clear, write CTRL with
enable 0 and then with enable 1.

Reference loss
--------------

If ``clk_ref`` stops, no register in the ``clk_ref`` domain can change, so a watchdog in the
``fb`` domain watches the reference (D7). It samples a 2-bit Gray counter that advances on every
reference cycle; after 8 ``fb`` cycles without a change it sets its flag. The flag pulls ``lock``
low and ``lol`` high through one gate each, with no reference edge needed. The Gray counter
changes in every cycle and one bit at a time, so ``fb`` samples it safely from about 35 MHz to
several hundred MHz.

When the reference returns, the first ``clk_ref`` edge latches the flag, which sets ``lol`` and
``ref_lost`` (both sticky) and restarts at the wait when auto-relock is set. With auto-relock
clear, the logic waits for a restart.

Clocks and reset
----------------

``rst_n`` resets every flip-flop at once. Its release passes through a 2-flop synchroniser in each
clock domain, so the sequencer starts on the third ``clk_ref`` edge after the release. The
register file is reset straight from ``rst_n``. Its flip-flops change only on a write, so a
release close to a clock edge cannot upset them, and a write on the first edge after the release
is kept.

Three signals are synchronised into ``clk_ref`` through 2 flip-flops each: the 4-bit Gray count
and the watchdog flag from the ``fb`` domain, and ``late`` from the PFD. The reference's Gray count crosses the other
way into the watchdog.

The flow (``make flow``, ``flow/flow.py``) constrains these crossings in ``flow/constraint.sdc``.
``fb`` is a clock of 3.8 ns there, because the band search can run the ring in its fastest band
at N = 5. Each crossing is bounded by that period as a datapath delay with no hold check, so the
bits of a Gray word reach their first synchroniser stage within one change of each other. The
watchdog's gates to ``lock``, ``lol`` and ``reg_rdata`` are bounded by one reference period. The
slack figures and the corners are in the datasheet ("Avequad quadrature clock generator",
section Implementation).

Verification
------------

``make rtl`` runs ``verilator --lint-only -Wall`` (no warning allowed) and a generic Yosys
synthesis through ``read_slang``. ``make logic`` runs two checks and prints their figures:

* The Icarus reset test (``tb/reset_tb.sv``) holds reset with both clocks running, releases it
  and reads every output port and ``reg_rdata`` at all 16 addresses. It prints
  ``unknown_outputs``, the number of those holding an X or Z (row ``reset_known``). Before it
  runs, the same testbench is run on a copy of the logic patched by
  ``tests/cases/reset_undriven.patch``, which leaves the sequencer's ``cal_fail`` unconnected,
  and must count exactly 2 (the port and the STATUS register).
* The logic bench (``tb/logic_bench.cpp``) runs the Verilated logic inside the loop model on the
  ring tables ``tests/cases/params_{tt,ss,ff}.txt`` and prints ``case NAME: pass`` or
  ``case NAME: FAIL (what was seen)`` for each case, then ``failures`` (row ``logic_bench``).

The bench's cases:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - checks
   * - ``cold_start_{tt,ss,ff}_n5`` … ``n8``
     - Lock within 20 µs in a band the rule allows, held 3 µs with ``fb`` at 100 MHz; the first
       band change exactly 224 cycles after ``ring_en`` rises
   * - ``between_bands_*``
     - Target halfway between two bands (D3): lock in the faster of the two
   * - ``top_of_band0_*``, ``bottom_of_band15_*``
     - Target beyond vmid of the end band but within its reach: reach count passes, lock (B2)
   * - ``reach_top_reads_64``, ``reach_bottom_reads_64``
     - A reach count reading exactly 64 passes to acquisition
   * - ``unreachable_slow``, ``unreachable_fast``
     - Target 8 % beyond the window's end: ``cal_fail`` and no lock ever claimed
   * - ``ring_dead``, ``ring_one_kick``
     - Ring that never starts: two kicks of 4 cycles, then ``cal_fail``. Ring that starts on the
       first kick: one kick, then lock (D4)
   * - ``acquire_timeout``
     - Band found but no pull-in: ``cal_fail`` exactly 800 cycles after acquisition starts
   * - ``relock_auto_vctrl_low``, ``_high``
     - vctrl railed in lock: loss of lock, a new search and lock, ``lol`` sticky
   * - ``relock_manual``
     - The same with auto-relock off: no lock claimed for 20 µs, then a restart locks
   * - ``reference_stop``
     - Reference stopped 2 µs in lock: ``lock`` low within 250 ns without reference edges;
       ``ref_lost`` and ``lol`` set and a relock after it returns (D7)
   * - ``n_change_locked``, ``n_change_search``
     - N written in lock (auto-relock off) and during the search: relock at the new N (R5)
   * - ``count_far_above``, ``count_far_below``
     - Forced band with a true count near 150 and near 29: FCOUNT within 1 of it (D1)
   * - ``threshold_63p5_phase_a``, ``_b``, ``threshold_reads_64``, ``threshold_reads_65``
     - Band 11 with a true count of 63.5 at two start phases, 63.98 and 65.02: the search
       chooses band 10, 10, 10 and 11 (B1, B5)
   * - ``bad_write_*``
     - N = 4, N = 9, writes to STATUS, FCOUNT and 0x9: BADWRITE set, CTRL unchanged, a written 0
       leaves it set, a written 1 clears it, and lock follows
   * - ``forced_band``
     - force_band with a good band: no search, lock in that band

Every case that locks also checks that ``lock`` rose exactly when the rule says (64 cycles of
``late`` low through the synchroniser), that ``lock`` fell when ``late`` was high in 8 of 16
cycles, and that ``preset_top`` and ``preset_bottom`` never rose without ``preset`` or together.

The logic's fault for sign-off (``tests/faults/logic_threshold_64.patch``) sets the search's
threshold to 64; the bench must report failures with it.
