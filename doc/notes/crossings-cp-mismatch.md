# crossings: pump mismatch 2.38 % at ss_rclow

**Seen.** At ss_rclow the cp bench prints cp_mismatch_pct = 2.38 (row cp_mismatch at most 2 %,
worst over the window at the corner's temperature, -40 and 125 C). The other crossings give 1.10
to 1.78 %, and the locked ss corner gives 1.10 %.

**Cause.** Likely headroom. With low resistors at ss the bias current runs about 59 % high
(crossings-bias-current.md), so the pump carries about 160 uA, and its switches and cascodes have
less room at the window's ends (doc/notes/cp-headroom.md). This was not traced further.

**Fix.** Open. It is expected to go with the bias current's fix, and goes back to the cp if it
does not. The row stays as it is.
