# lpf: filter sized for 250 MHz/V; the lock points' gain spread 3x over N and corner

**Seen.** The first filter (R 8.0 kOhm, C1 25 pF, C2 0.63 pF) came from Kv = 250 MHz/V at N = 8.
A fine vctrl sweep (50 mV steps) of each N's lock band on the first ring gave the local gain at the
lock point: Kv/N from 31.7 to 40.7 MHz/V at tt, 27.7 to 44.8 at ss and 34.7 to 90.4 at ff. With
these the first filter crossed over at 3.87 to 4.89 MHz at tt, and its phase margin fell to 49 deg
at ss (N = 8) and 47 deg at ff (N = 5, 8.7 MHz).

**Cause.** The tuning curve was concave and each N locked at another place in its band: at ff,
N = 5 locked at 0.46 V on the steep foot of band 15 (452 MHz/V), N = 8 at 0.85 V (278 MHz/V). The
secant gain over the half window (ring bench kv_800) differed from the local gain by 0.65 to 1.5x.

**Fix.** For that ring, R 7.12 kOhm, C1 28.2 pF and C2 0.15 pF held 55.8 deg at ff, N = 5, but
left the tt crossover at 3.55 to 4.51 MHz, and the small C2 needed the pump's switches parked
while en is low (doc/notes/cp-en-feedthrough.md). The flattened ring (review L2) brings Kv/N to
48.5 to 50.6 MHz/V at tt, 29.8 to 31.3 at ss and 55.8 to 56.9 at ff. The filter is now R 5.22
kOhm, C1 32.8 pF and C2 0.63 pF: tt crossover 3.92 to 4.08 MHz, phase margin at least 57.9 deg
(57.5 with 0.15 pF of v2i gate). The ss crossover is 3.1 to 3.3 MHz and the ff one 3.8 to 3.9 MHz.

**Drawn ring.** The extracted ring's gain at the 800 MHz point came in at 339 MHz/V at tt on the
ring bench (364 on the flattened schematic ring), below the row kv_800_design (355 to 438 MHz/V,
the window of the filter above). On the drawn ring that filter put the tt crossover at 3.82 to
3.98 MHz and left the ff phase margin at 55.15 deg, 0.15 deg above its row (model bench, CI run
of ddb7dc7). Attempts, on the loop model with that run's block parameters and R scaled:
R x 1.00: tt 3.82 to 3.98 MHz, ff 55.15 deg; x 1.04: tt 3.95 to 4.12 MHz, ff 55.7 deg, ss
3.02 to 3.23 MHz; x 1.08: tt 4.08 to 4.26 MHz, ff 56.1 deg. The filter now has R x 1.04
(l = 10.40 um, 5.42 kOhm at tt): the tt crossover is centred on 4 MHz again and the ff margin
gains 0.55 deg. With bandwidth proportional to the gain, it keeps the tt crossover within 3.6
to 4.4 MHz for ring-bench gains of 310 to 362 MHz/V, which is now the window of kv_800_design.
