# integ: a faster common-mode loop does not shorten the quad benches (tried, not adopted)

**Aim.** The quad bench runs 0.45 us of correction in its 800 MHz band and 0.30 us in its
500 MHz band, and quadtrim runs 0.45 us. The bench header gives the integrator's output common
mode, said to ring for about 0.25 us after the ring starts, as the reason. A faster common-mode
loop was to let you cut those spans and the CPU time of the ten mismatch samples.

**Seen.** The common mode no longer rings. Since the feed-forward capacitors of "integ: the
common-mode loop rang for half a microsecond after the ring started" it settles within 20 mV in
31 to 40 ns. What the spans wait for is the quadrature loop itself. In the quad bench at tt the
tap error of a mismatch sample settles with a time constant of about 100 ns at 800 MHz, and
0.45 us is not enough. Sample 1 reads −2.265 degree at 0.45 us and −2.379 at 0.9 us, sample 2
1.419 and 1.442. From 0.40 to 0.45 us sample 1 still moves by 0.043 degree, so the header's
"less than 0.02 degree after 0.40 us" no longer holds on this tree.

**Cause.** The feed-forward capacitors from `outp` and `outn` to `cmg` are also integrating
capacitance, about 0.22 pF on each output's 0.45 pF. The common-mode loop's speed and the
quadrature loop's speed both follow that capacitance. With the integrating capacitors enlarged
to keep the total, a faster compensation leaves both loops as slow as before.

**Tried.** The feed-forward was taken from the steering pair's common source `ss` instead of
from the outputs. `ss` follows the output common mode through the pair's 1.2 mS and carries no
differential signal, so two 12 × 12 µm MIM capacitors from `ss` to `cmg` do not load the
integrator. The degeneration went from 200 to 133 kΩ (xhigh_po 0.35 × 18 µm), so that the fold
gives `cmg` closer to the share of the common mode that the capacitors give it (about 0.14
against 0.2). Two capacitors in place of the two old ones keep the order of the mismatch draws,
and the settled figures of both samples then agree with main's within 0.02 degree at 800 MHz.

The scratch deck is bias, gilbert and integ (schematic), with I and Q from kit inverters
switching at 800 MHz from 30 ns and `quad_en` low. The table gives the time after 30 ns until
the period-averaged output common mode stays within 20, 5 and 2 mV of its final value.

| circuit | tt | ss | ff |
| --- | --- | --- | --- |
| main | 36 / 72 / 112 ns | 40 / 110 / 176 ns | 31 / 47 / 55 ns |
| feed-forward from `ss` | 16 / 27 / 64 ns | 17 / 80 / 136 ns | 15 / 44 / 73 ns |
| the same, integrating capacitance kept | 36 / 68 / 97 ns | 41 / 103 / 157 ns | 28 / 41 / 47 ns |

In the quad bench (signoff sim at tt with two mismatch samples, and at ss and ff, on copies of
the tree at b85544d with the variant's integ, schematic blocks and extracted ring) the
quadrature loop's time constant fell from about 100 to about 43 ns. Every figure at 800 MHz then
reads within 0.02 degree of its 0.9 us value at 0.36 us, and every figure at 500 MHz at 0.16 us,
at tt, ss and ff and in both samples. Those spans would take about a quarter off each quad
run's simulated time (635 against 865 ns at tt). quadtrim at tt still moves by 3.7 points of
trim_removed_pct between 0.30 and 0.45 us, from a slow drift in its run with the stages 3-4
load, so its span would stay.

| figure, quad bench | main, 0.45 / 0.30 us | main, 0.9 / 0.6 us | feed-forward from `ss`, 0.45 / 0.30 us |
| --- | --- | --- | --- |
| error_deg 800 MHz, sample 1 | −2.265 | −2.379 | −2.392 |
| error_deg 800 MHz, sample 2 | 1.419 | 1.442 | 1.445 |
| error_deg 500 MHz, sample 1 | −1.314 (band 8) | −1.329 (band 8) | −1.464 (band 7) |
| error_deg 500 MHz, sample 2 | 0.837 (band 9) | 0.838 (band 9) | 0.875 (band 8) |
| error_deg 800 MHz, ff | −0.076 (band 3) | | −0.183 (band 2) |
| band at ff, 500 MHz | 11 | | 10 |

**Not adopted.** Three things speak against it.

- Every figure of a mismatch sample moves by more than 0.02 degree against main's, even at
  main's spans, because main's figures are not settled. A span cut cannot be shown to leave
  them in place.
- The band search reads its codes within the first 75 ns, while the common mode is still
  settling. Without the output capacitors the first excursion doubles (+295 against +133 mV at
  tt), and the codes read slower. The 800 MHz band at ff and the 500 MHz band of both samples
  changed, and quadtrim's f_800_mhz read 768.6 against 810.2 MHz at ff. This is the open item
  on readings taken before the run has settled.
- The detector's ripple on the integrator doubles (36 to 39 against 19 mV peak to peak at
  800 MHz, 54 to 62 against 28 to 31 mV at 500 MHz), and the quadrature loop's bandwidth rises
  from about 1.6 to about 3.7 MHz, close to the PLL's crossover. The loop bench, which judges
  that, was not run.

On this host signoff sim took 7.95 CPU-min for quad at tt with two samples on main and 7.3 with
the variant, and 13.5 and 14.8 CPU-min for quadtrim at tt, ss and ff (user time). With the
spans above, a quad run would take about 2.0 CPU-min rather than 2.65.

**Next.** Cut the integrating capacitance only together with a band search that times its
codes after the common mode has settled, and run the loop bench on it. The quad bench's spans can
then follow the faster loop, and you can shorten them by the figures above.
