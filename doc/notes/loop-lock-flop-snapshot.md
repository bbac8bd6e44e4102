# Loop bench: lock fell for a cycle at the first restart

**Seen.** With lock raised in the pre-run by a kit `dfrtp_1` clocked by the reference, the
locked stretch (continued from the pre-run's snapshot at 50 ns) read I at 799.467 MHz where
the pre-run had read 800.143 MHz over the same window, at ss. The clk_i edges of the two runs
drifted apart by 8 ps within 7 ns of the restart, and v(lock) read 0.03 V at 51 ns and 0 V at
55 ns in the continued run, then rose again at the next reference edge (loop bench at ss on
c0c33df, run by hand).

**Cause.** ngspice's `wrnodev` writes the nodes it can set again with `.ic`, and left out the
inner nets of the kit flop. At the restart only Q and the bench nets were set, the flop's
latches were free, and its operating point settled with Q low. Lock fell, the slow line's bypass
closed for a cycle and the pump dropped to its acquisition fingers.

**Fix.** The bench's lock flop is the edge-triggered flop of six kit `nand3_1` gates (D tied
high, clear from the release source), whose state sits on bench nets that the snapshot keeps.
The next run at ss read 800.146 MHz in the pre-run and 800.152 MHz in the continued run.
