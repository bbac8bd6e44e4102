# quadtrim at ff: the 25 ps step, not the loop, moved the detector's null

**Seen.** quad_trim_removed read 62.4 % at ff (signoff sim on 364e4db, schematic blocks and
extracted ring, band 2 at 810 MHz). The stage 1-2 load's shift was over-removed (159.7 %) and the
stage 3-4 load's under-removed. The errors in degrees were as follows.

| Run  | Off    | On     |
|------|--------|--------|
| base | -0.052 | -0.135 |
| l12  | +0.617 | -0.534 |
| l34  | -0.709 | -0.382 |

Both loaded runs settled about 0.3 degree below the base run, whichever pair carried the load.

A hand run of the same deck in signoff's ngspice set-up had 0 V probes at gilbert's outputs and on
the two trim lines, plus a second base run started like the loaded ones. Its last 40 ns gave these
figures.

| Run   | f (MHz) | Error (deg) | gp - gn (mV) | itr12 - itr34 (uA) |
|-------|---------|-------------|--------------|--------------------|
| base  | 811.0   | -0.191      | 3.7          | +0.74              |
| base2 | 811.0   | -0.170      | 2.6          | +0.52              |
| l12   | 802.3   | -0.534      | 30.8         | +6.00              |
| l34   | 802.7   | -0.382      | -7.9         | -1.58              |

The detector's mean output current read zero within the reading's scatter (0.1 uA) in every run,
and the trim stayed far inside its 0 to 18 uA range. The trim moved the error by about
-0.2 degree a uA in all three runs. So the loop did its job, and the detector's null itself sat
at a different crossing error in each run. The taps' waveforms hardly changed. The lag of the
rising crossings minus that of the falling ones stayed at -1.42 degree, the single-ended duty
cycles within 0.05 point, and the slews of the loaded pair grew by at most 2.5 ps.

**Cause.** The null followed the ring's frequency, and only at the bench's 25 ps step. Closed-loop
base runs of the hand deck with vctrl moved by 20 mV settled as follows.

| Deck setting (ff)            | 819 MHz | 812 MHz | 804 MHz |
|------------------------------|---------|---------|---------|
| 25 ps step                   | +0.037  | -0.179  | -0.499  |
| 20 ps step                   |         | -0.074  | -0.065  |
| 15 ps step                   |         | -0.089  | -0.070  |
| 10 ps step                   |         | -0.080  | -0.079  |
| 5 ps step                    |         | -0.080  |         |
| 25 ps step, chgtol = 1e-17   |         | -0.083  | -0.083  |

The ring before the bank's keepers (373a226^1, extracted, band 3) gave -0.30, -0.07 and
-0.15 degree at 799, 791 and 784 MHz at 25 ps, which is not even monotonic, and -0.076 at both
792 and 784 MHz at 10 ps. A tenth of a degree is about 0.02 fC a cycle of the detector's output
charge (0.13 uA a degree), while that output is a train of 40 uA pulses. At 25 ps and ngspice's
default charge tolerance the charge a cycle carries an error of that size, most likely set by
where the steps fall on the edges, which moves with the period. The 1 % lower frequency of the
loaded runs therefore moved the null by about -0.3 degree. The keepers do not move the null at
10 ps. They changed the band chosen at ff from 3 to 2 and with it the frequency, and so where
this error falls.

**Fix.** benches/quadtrim.sp runs at 10 ps steps. The circuit is unchanged. The bench then gave
these figures (signoff sim on the deck of 5b9305d, schematic blocks and extracted ring).

| Corner | Band, f (MHz) | Shift 1-2 (deg) | Shift 3-4 (deg) | Removed 1-2 (%) | Removed 3-4 (%) |
|--------|---------------|-----------------|-----------------|-----------------|-----------------|
| tt     | 1, 797.1      | 0.844           | -0.837          | 122.3           | 123.0           |
| ss     | 0, 738.1      | 0.980           | -0.988          | 87.5            | 88.0            |
| ff     | 2, 811.1      | 0.662           | -0.682          | 118.2           | 118.0           |

The two loads are now removed alike at every corner, as the ring's symmetry would have it. The
bench took 10.0, 9.3 and 10.4 minutes of wall time at tt, ss and ff, against 5.3, 4.2 and 5.4
in the CI run of 72d39fa (20-minute time-out), so it adds about 15 CPU-minutes to a CI run.

A 20 ps step costs about what 25 ps did and read 121.8, 87.1 and 117.3 % at tt, ss and ff
(signoff sim with the deck's step changed by hand). It is not used, because the two frequencies
tried cannot show that it stays clear of the error at other periods. Trapezoidal integration's
local error falls with the cube of the step, so 20 ps leaves about half of the error at 25 ps,
and 10 ps about a fifteenth.

The 25 ps step with chgtol = 1e-17 also resolves the null and read 121.8, 87.7 and 118.2 % at tt, ss
and ff, but cost more than the 10 ps step: 14.3, 10.7 and 17.1 minutes against 10.0, 10.2 and
10.0 for the 10 ps deck, run side by side (signoff sim on the decks of 6b71ced, six runs at once
on the 8-core machine). So the bench keeps 10 ps.

**Open.** The quad bench still runs at 25 ps. At ff its error_deg read -0.074 and -0.036 degree
at 10 ps (signoff sim on the deck of 9c183ae with the step changed by hand, no samples) against
-0.08 and -0.03 in the CI run of 72d39fa, so its band there is clear of the error. Other
frequencies, such as a mismatch sample's, can still be off by a few tenths of a degree (the row
allows 4 degrees). The readings in the design note "quadtrim: the detector's null follows the
taps' waveform, not only their phase" were taken at 25 ps.
