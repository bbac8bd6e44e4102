# pfd: late threshold was ~0.5 ns, not 250 ps, and one-sided

Cause: the first late detector sampled the catch flop when both state flops were set, about 100 ps
after the error pulse ended, but the catch flop's own clock-to-Q (~300 ps) came on top of the
250 ps delay: an error had to be about 0.5 ns long to show, and a bench offset made +0.5 ns read
late and -0.5 ns not.

Fix: the output flop samples on "both set" delayed by two clkdlybuf4s18_1 (~300 ps), and the catch
flop is cleared only from that delayed edge; the copy delay is clkdlybuf4s15_1 + buf_1. The
threshold sits at ~0.25 ns in both signs at tt (sweep 0.15 ... 0.5 ns), and the pfd bench holds
late = 0 at +-0.1 ns and 1 at +-0.5 ns.
