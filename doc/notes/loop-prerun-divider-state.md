# Loop bench: the transistor run at ff started 2.45 ns off (fixed)

**Seen.** At ff the reference was placed 50 ps ahead of a feedback edge found by the pre-run,
yet the transistor run's first edge errors read −2451 ps, and the loop spent its ten cycles
pulling in (spur −30 dBc, deterministic jitter 613 ps, both of the pull-in).

**Cause.** The pre-run had a DC source on ref and cp_en, the transistor run pulse and PWL
sources. The two decks' operating points took different paths, and the divider's counter came out
in another count state, two ring cycles (2.5 ns) apart, so fb ran at another phase.

**Fix.** A pre-run now carries exactly the transistor run's sources, their edges placed past the
run's end (benches/loopdeck.py, `T_IDLE`), so both decks differ in no element and reach the same
operating point; a unit test compares the two decks' elements.
