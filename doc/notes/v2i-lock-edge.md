# v2i: the lock edge steps the tuning current by 0.4 to 0.7 % (open)

**Seen.** When `lock` rises, the transmission gates that bypass the slow line's 10 Mohm filters
and the fast core's bias filter open. The tuning-path review (TP10) estimated their charge and
leakage by hand at about 1.7 mV on vbps at ff, 125 C. The v2ilock bench (the v2i with the ring's
gates, the ring held at 0 V, vctrl held at vdd/2, the starved replicas' currents 0.2 and 1.0 us
after the edge against their mean just before it) reads the step at 5864, 4247 and 6808 ppm at
tt, ss and ff: the PMOS replica rises by 0.42 to 0.68 % and the NMOS one falls by 0.12 to 0.43 %,
so both filtered lines fall. The row `v2i_lock_step` (2000 ppm) is missed at every corner and is
listed in `signoff/pending`.

**Cause.** Channel charge. vbps sits near 0.55 V and vbns near 0.92 V at tt, so each gate's NMOS
(2/0.15 um) conducts hard when it opens, and about half its channel charge, near 1 fC, lands on
a line of 0.7 pF behind 10 Mohm, where it stays for the filter's 7 to 10 us. The gates' edges
come from the v2i's local inverter, too fast for the charge to drain back to the diode side.

**Tried, not adopted** (schematic, `signoff sim signoff/avequad.toml v2ilock --corner C`):

| Change | tt (P / N, ppm at 1.0 us) | ss | ff |
|---|---|---|---|
| None | +5436 / -2489 | +4162 / -1212 | +6613 / -3899 |
| Gates from slow copies of lock and lockb (1 Mohm, 0.2 pF: a 0.2 us ramp) | +3013 / -2412 | +2415 / -1075 | +3531 / -3812 |
| Slow gates and minimum-width switches (0.42/0.15 um) | +1024 / -316 | +711 / -148 | +1214 / -591 |
| As above, with a full-size dummy NMOS on vbps | -1179 / -279 | | |

The third change meets the row, but it moves the ring in the other state. With the ring running
while lock is low (the bypass on), the weaker switches let the ring's kickback move the lines'
mean: the loop bench's tuning curves (lock low) at tt fell by 2 % (824.0 against 842.2 MHz in
band 1 at 0.9 V), and at the preset the ring at lock high ran 1.5 % above the curve (811.7 MHz
for 800), against 0.5 % below it before (796.1 MHz). That is a step of the same kind at the lock
edge, three times larger than the one it removed. The held-ring bench can't see this part: a
running ring's lines carry its kickback, and that bench holds the ring at 0 V.

**Next.** The lock edge's whole step is the ring's frequency at lock high against lock low at one
vctrl, with the ring running; the loop bench's lag run and tuning curves give it at the lock
point today (-0.5 % at tt, from 796.1 MHz against 800 MHz, CI run of 8d749a9). A mend has to
keep the bypassed lines low-impedance at the ring's frequency (the 2 um switches, or MIM on vbps
with the slow pole re-derived) and cancel the switches' charge (slow gates, a dummy sized to the
measured split).
