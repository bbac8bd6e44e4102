# quad: the trim reaches only about +/-0.9 degree, and the first loop was 10x too slow

**Seen:** quadtrim at tt (band 4, ~780 MHz, vmid), first integ: a +11 fF MIM on the stage 1-2
taps shifted Q by +2.46 degrees (and -2.48 on stages 3-4) with the correction off; with it on,
only 16 % of the shift was gone after 0.6 us. The integrator ramped linearly the whole time.

**Cause:** (1) Trim authority: the ring's fast inverters (always on) set most of each stage's
delay, so the I-Q phase moves only ~0.16 degree per uA of itr12 - itr34. The +/-15 % trim of the
plan (+/-3 uA on v2i's 20 uA half current at vmid, tt) reaches about +/-0.9 degree; an 11 fF load
is out of reach. (2) Loop gain: detector 0.13 uA/degree, 0.85 pF integrating capacitors (1.3 pF
with the devices), a degenerated steering pair and 5:1 output mirrors gave a time constant near
2 us against the plan's ~0.16 us (1 MHz crossover).

**Fix:** gilbert's tails doubled (2 x 20 uA, ~0.26 uA/degree measured), integrating capacitors
cut to 9 x 9 um (~0.55 pF a node in all), steering pair undegenerated (+/-10 uA at ~+/-0.1 V)
with 10:3 mirrors (itr = 3 +/- 3 uA). The quadtrim case now adds +2.8 fF (1.5 x 1.5 um MIM
against 1 x 1 um), a ~0.6 degree shift that lies inside the trim's reach. Ring mismatch alone
(six scratch samples, correction off) gave 0.0 ... 0.65 degree at the taps, inside the reach.
Open: more authority needs the ring side (v2i weighting itr more, or the trim reaching the fast
inverters); posted to the ring designer. The +/-15 % limit of the plan is kept.

**After the fix (tt, schematic, ring with the widened starved path):** quadtrim shifts +0.56 /
-0.54 degree with the correction off; 97.6 % / 83.7 % of them removed after 0.6 us
(trim_removed_pct 83.7). ss and ff were not run.
