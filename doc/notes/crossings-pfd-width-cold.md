# crossings: pfd up pulse 38 ps wider than dn at ss_cold

**Seen.** At ss_cold the pfd bench prints pfd_width_err_ps = 45.2 (row pfd_width at most 30 ps).
The widths give up minus dn of 531, 145, 38, -65 and -461 ps at errors of +0.5, +0.1, 0, -0.1 and
-0.5 ns, so up is about 38 ps wider than dn at every error. ff_hot, ss_rclow and ff_rchigh give
24.8, 22.1 and 21.3 ps.

**Cause.** The up and dn paths differ by about 38 ps in slow transistors at -40 C and 1.71 V. This
was read from the printed widths and was not traced to a stage.

**Fix.** Open. The case goes back to the pfd with these figures, and the row stays as it is.
