# Bring-up: no supply current with all blocks behavioural

**Seen.** The all-stand-in loop locked, then the figures failed: "supply current is zero".

**Cause.** Behavioural stand-ins draw nothing from vdd; the power measurement correctly refuses a
zero current.

**Fix.** The bring-up script measures power only when at least one block is real; the loop bench
(all transistors) always measures it.
