# Loop: a static phase offset of 107 ps (fixed)

**Seen.** The loop bench's settling run at tt (transistor PFD, pump, filter, bias; behavioural
oscillator and divider) pulled in from a 1 ns error in about 12 reference cycles, then settled at
fb 107 ps behind the reference with vctrl steady: `lock_err_ps` 107 against 50.

**Cause (measured, scratch deck: PFD + pump with ref and fb aligned, vctrl held at 0.88 V).** At
zero edge error the pump nets −12 fC a reference cycle (dn-heavy); the zero-charge point lies at
fb about 115 ps late, which is the offset. The net current during the 0.48 ns reset pulse shows a
−98 µA spike as the pulse starts and a −88 µA spike as it ends: the NMOS output switch conducts
once dn passes about 0.7 V, the PMOS one only once upb falls below about 0.38 V (its source sits
near vctrl), so on full-swing gates the NMOS switch is on earlier and longer. The up current then
builds up over about 200 ps. Narrowing the PMOS switches (12 → 6 → 3 µm) moved nothing.

**Narrowed down (scratch decks, tt, after the CI run).** The −12 fC a cycle does not move with
the reset pulse (0.40, 0.48 and 0.68 ns with buf_1, clkdlybuf4s18_1 and clkdlybuf4s50_1 in the
reset path), with the PMOS switch width (12, 6, 3 µm), with the NMOS switch width (1.5, 3, 6 µm),
or with an ideal dum = vctrl follower in place of the pump's amplifier: it is a fixed charge at the
pulse edges. Driven by four ideal aligned pulses (480 ps, 50 ps edges) instead of the PFD, the pump
nets −0.06 fC a cycle. The offset therefore comes from the PFD's output edges (their timing and
shape at the two switches' thresholds), not from the pump.

**Cause, found.** Each of the pump's steering pairs had its two gates crossing together (the
cross-coupled keepers pulled the crossings to mid-rail). At dn's turn-on the NMOS pair's gates
both sat near 0.9 V, with its common node nc at ~0.75 V, so both switches were off for ~100 ps:
the sink kept drawing 100 uA and nc dipped ~0.3 V, then refilled from vctrl through the out
switch once dn rose. That refill, about I x (dead time), was the -11 fC. The PMOS pair's dead
time fell at up's turn-off, where its node refilled into dum, so nothing balanced it.

**Fix.** spice/pfd.sp drives each dummy gate from its out gate through three inv_2 (~100 ps
later), without keepers. Each pair then turns its out switch on before its dummy turns off and
off before its dummy turns on, so both pairs' dead-time charge goes to dum. The flip-flops carry
equal loads (one inv_2 each). Net charge a cycle at zero error, pfd driving the pump (bench
`pumpq`, schematic, 0.4 V to vdd - 0.4 V): -1.4 ... +2.1 fC at tt, -0.9 ... +4.0 at ss, -4.0 ... +2.5
at ff (row `pump_net_charge`, at most 5 fC). The settling run at tt (scratch run of the loop
bench's settle deck with the new pfd, band 5, preset 0.798 V) then ends 3.7 ps from the
reference, against 107 ps before. The old row `pfd_skew` (up and upb crossing within 75 ps)
asked for the very alignment that caused the offset; `pfd_order` (out switch leads its dummy,
both edges) and `pump_net_charge` take its place.
