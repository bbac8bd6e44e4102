# Loop bench: the sign check lagged the error's sign

**Seen.** The transistor run read 2 (tt), 3 (ss) and 3 (ff) cycles whose correction had the
wrong sign, all where the edge error had just changed sign after the 50 ps start step.

**Cause.** The check read C1's voltage from 1 ns before to 8 ns after each reference edge. Over
that time C1 still takes charge that the earlier cycles left on C2 (R C2 was about 5 ns), so its
change follows the error of the cycles before, not the pump's pulse of this one.

**Fix.** The check now takes the charge the pump delivers over its pulse, from 0.3 ns before the
earlier of the reference and fb edges to 1.5 ns after the later: C1 dv(vc1) + (C2 + the v2i's
capacitance) dv(vctrl), with C1, C2 and the v2i's capacitance from the model bench's block
parameters at the corner. Charge moving between C2 and C1 through R cancels in that sum. Errors
under 20 ps are not judged.
