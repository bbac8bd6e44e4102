# Bring-up: repeated time points rejected by the waveform reader

**Seen.** The first bring-up pre-run failed in `read_wrdata`: "time does not increase after data
row 14941".

**Cause.** ngspice writes a time point twice at an event breakpoint (here the XSPICE bridges of the
stand-ins); the reader took any equal time as a garbled file.

**Fix.** The reader keeps the later of two rows with equal time and still raises when time goes
back (tests: `test_read_wrdata_repeated_time_keeps_later_row`, the `time_back` case).
