# ring and model benches: band steps read high right after a unit switched on

**Seen.** On the extracted ring the model bench's tuning curves failed its monotonic check at tt
(band 4 read 837 MHz at 0.90 V and at 1.15 V), and the ring bench's post stopped at ss (code 2 at
0.4 V read 691 MHz, above code 1). A steady run of band 4 at 0.9 V gave 672 MHz, which the ring
bench at tt had measured.

**Cause.** A bank unit that is off floats its bottom plate at about 0.7 to 1.3 V. When its bit
turns on, the switch pulls that charge out through the node: the first period after the switch
was 1.12 ns, the next 1.33 ns, and from the third on 1.49 ns. Both sweeps measured within half a
period of the band switch.

**Fix.** Both sweeps settle two periods after each band switch before they measure (ring bench:
slots of 2.6 periods, measured from 0.7 slot; model bench: slots of 3.6 periods, measured
after two), and the model bench's expected periods allow for the extracted ring. The drift
bench, whose choice of band read code 8 at 834 MHz at ss in the CI run of ee96b12, takes slots
of 2.6 periods measured from 0.6 slot (at 0.7 its slowest code at 125 °C had no room left for
its two crossings).

**Later.** Slots of six periods at tt, ss and ff (note "Tuning sweeps: the settling cannot be
shortened, and the drift bench takes 14 ps") show that the two periods take only the fast part. A
tail with a time constant of roughly 4 to 13 ns follows, and a whole cycle read 0.6 slot after
the switch is still 0.13 to 0.27 % (median) and up to 0.49 % from the slot's last cycle.
