# integ: the common-mode loop rang for half a microsecond after the ring started

**Seen.** Loop bench at tt and ff: the locked stretch's I frequency moved by about 0.08 % while
vctrl held, so the bench withheld spur, deterministic jitter and the model comparison. The
integrator's outputs (gp, gn), with quad_en low, swung together by 0.2 to 0.3 V at about 8 MHz
after the ring started and took about 0.5 us to settle. A scratch deck (bias, gilbert and integ,
I and Q switching from 30 ns) showed the same ringing at tt, ss and ff: 110 to 170 mV peak to
peak still 200 ns after the start, period averaged.

**Cause.** The common-mode loop crossed above its second pole. Through the degenerated pairs and
the fold, about 32 uS of load current a volt reaches 0.9 pF of output capacitance (crossover near
6 MHz), while the cmg node (md's 55 uS into about 2.4 pF of load gates, 30 x 6 um) sits near
3.6 MHz at tt. The gilbert's common-mode current changes when I and Q start switching, and the
trim steering's common current follows the outputs' common mode, so I moves with the ringing.
Doubling md (a 1:1 load mirror, 20 uA) still rang (65 to 130 mV). The buffer bench caught it too:
its 500 MHz window at ff, and at tt in one mismatch sample, held a clk_i period that stepped by
1.1 to 1.2 %, so the duty rows had no figure there.

**Fix.** A 10 x 10 um MIM (about 0.22 pF) from each output to cmg. Above a few MHz the loads'
gates follow the output common mode directly, so the loop crosses on one pole: 2 to 8 mV left
100 to 200 ns after the start, at tt, ss and ff. The capacitors add about 0.22 pF to each
output's integrating capacitance, so the quadrature loop is about 1.5 times slower.
