# logic: force_band written during the wait had no effect until the next search

**Seen.** In the logic bench's count cases, BAND and then CTRL with force_band were written during the
first wait; the search ran from code 8 and FCOUNT showed the search's counts, not the forced
band's.

**Cause.** The sequencer latched force_band on entry to the wait. The write landed on that very edge
(or later), so the latched copy kept the old value for the whole search.

**Fix.** The sequencer uses force_band as it stands, and an accepted CTRL write that changes
force_band restarts at the wait, as a change of N does.
