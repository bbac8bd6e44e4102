# logic: a register write on the first edge after reset was lost

**Seen.** The logic bench and the model's cold start write CTRL (N) on the first reference edge
after rst_n rises. With every flip-flop on the synchronised reset, the write was dropped: the
cold starts at N = 5, 6 and 7 locked at N = 8 (in band 9 at tt, where N = 5 needs band 15).

**Cause.** The 2-flop reset release synchroniser keeps the clk_ref domain in reset for two edges
after rst_n rises, the register file included.

**Fix.** The register file is reset straight from rst_n. Its flip-flops change only on a write,
so a release near an edge cannot upset them. The sequencer and the counters keep the
synchronised reset and start on the third edge.
