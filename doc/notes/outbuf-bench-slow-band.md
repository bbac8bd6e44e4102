# buffer bench: band search voided at ss (slowest band too slow for its timing run)

**Symptom.** `signoff sim signoff/avequad.toml buffer --corner ss --samples 0`: "argument out of
range for divide ... 1/fband[15]", the run voided, and it took 7 minutes (16 timing runs) before
it ended. tt and ff were fine.

**Cause.** Each timing run was 16 ns long and measured three cycles of o0 after 5 ns (rises 2 and
5). Code 15 at ss and vmid runs near 300 MHz: the fifth rise after 5 ns falls after 16 ns, the
measure failed, the frequency of code 15 stayed 0, and the first guess of each target's code was
garbage, so the walk toward the target timed one code after another.

**Fix.** Timing runs of 20 ns that measure two cycles after 6 ns (rises 2 and 4): enough down to
~300 MHz. A code whose measure fails now stops the deck at once (`quit 1`, with a message naming
the code) instead of walking on. ss after the fix: six timing runs, bands 1 (785 MHz) and 7
(492 MHz).
