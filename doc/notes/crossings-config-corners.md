# crossings: the project's configuration can't carry the crossing corners

**Seen.** A configuration under build/crossings/ that included the bench files of
signoff/benches/ and declared the four crossing corners stopped at `signoff validate` with
"there is no corner ss; there are ss_cold, ff_hot". The locked limits file fixes the corners tt,
ss and ff, so it can't be included beside other corners either.

**Cause.** Some of the project's own rows name the locked corners (range_high_schematic holds at
ss, range_low_schematic at ff, the power rows at tt). Signoff checks every row's corners against
the corners declared in the same configuration.

**Fix.** `benches/crossings.py` writes `build/crossings/crossings.toml` with copies of the
benches and cells only, no rows, and the four crossings as its corners. It runs each bench with
`signoff sim ... --corner NAME --samples 0 --out build/crossings/BENCH.NAME`, reads the figures from
signoff's summary line, and judges the locked and project rows itself, read from the same TOML
files. Rows held at named corners only are printed and not judged.
