# pfd bench: one reference driver for all channels offset every phase error by ~0.11 ns

Cause: a first scratch bench drove twelve pfds from one ref inverter pair and each fb from its own;
the ref edge, loaded twelve times, came ~0.11 ns late, so every measured error was offset (and the
late threshold looked asymmetric).

Fix: benches/pfd.sp gives every channel its own ref and fb source, 100 Ohm and two kit inverters,
identical; the width error at e = 0 is then the pfd's own.
