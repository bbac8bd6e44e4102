# Loop bench: over its 20 minutes at ff

**Seen.** In the CI run of f0db428 the loop bench at ff had not finished after its 20 minutes,
so lock, spur, deterministic jitter, the counts and model agreement gave no figure there and
the run ended in SIGNOFF FAIL. At tt it took 17.7 minutes (15.8 in the CI run of 8d749a9).

**Cause.** The machine ran about a fifth slower than in the earlier run: the quad bench at tt,
whose deck had not changed, took 3.9 minutes against 3.2, and the whole run 231 CPU-min of user
and system time against 197. At ff the pre-runs also needed four presets (the third read
+0.021 % against the 0.02 % aim). The bench's stages ran one after the other: block simulations
4.2, pre-runs 4.7, settling run 2.7 and the two transistor runs about 9 minutes.

**Fix.** The settling run now runs beside the pre-runs, on the divider delay that the block
simulation of the ring at the lock point measures (403 ps at ff, against the pre-runs' 405 ps;
2 ps at tt and ss too). The same bench at ff, run alone afterwards on the same machine
(`signoff sim signoff/avequad.toml loop --corner ff --samples 0`), took 12.4 minutes with four
pre-runs. The CPU is unchanged, and the budget's margin is not: see the document "CPU record".
