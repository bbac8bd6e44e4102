# Bring-up: the digital stand-ins slowed every mixed run

**Seen.** With the real ring and the stand-in divider and PFD, one 24 ns sweep point took over two
minutes (77 ms a time step), with the KLU and the sparse solver alike.

**Cause.** ngspice reduces trtol for XSPICE devices, and their bridges add breakpoints, so the
whole circuit ran at very small steps.

**Fix.** The bring-up order swaps the digital stand-ins (pfd, then div) for their transistors
first, so that mixed runs with the real ring carry no XSPICE device.
