# ring: schematic top at ss too close to 800 MHz for extraction (review L7)

**Seen.** Code 0 at vdd - 0.4 V reached 964 MHz at ss (ring bench, schematic with wire loads).
An extracted ring runs at 0.45 to 0.8 of its schematic, so the drawn ring would likely miss
800 MHz at ss. At the same time code 15 at 0.4 V read 482 MHz at ff (row range_low_schematic,
<= 455) and the 500 MHz lock point at ff sat at 4.7 % of the window (row lock_500_inside).

**Cause.** Each of the eight nodes carried a start-kick NMOS (4 um) and PMOS (8 um), the kick on
o0 and dummies elsewhere: about 30 % of a node's drain area. The starved sources' overdrive
(0.6 V at the top of the window at ss) also cut the starved branch's drive there.

**Attempts (scratch, codes 0 and 15 at five levels, ss).**
- Sources and their v2i diodes at W/L 160 and 80 (ring-starved-saturation.md): top 967 -> 1080 MHz.
- Kick on o0 only, with one dummy pair on o90 so the I and Q taps stay balanced: 1080 -> 1138 MHz.
- Starved share raised (fast 4/2, starved 10/5 um): 1138 -> 1020 MHz, and code 15 at 0.4 V fell
  from 347 to 247 MHz, which leaves room for larger band units.
- Band units 2.2 -> 2.3 um with the final v2i: ring bench 1046 MHz at ss, 419 MHz at the bottom at
  ff.

**Fix.** The kick and its dummy sit on o0 and o90 alone, the starved sources are wider, and the
band units are 2.3 x 2.3 um. Row range_high_schematic is tightened to 1000 MHz at ss.
