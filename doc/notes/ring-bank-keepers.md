# ring: keepers for the off units' bottom plates

**Seen.** With its bit off, a band unit's bottom plate had no DC path. In a ring at fixed controls
at ss (code 0, vctrl at vdd/2, the ring bench's blocks and tap loads, extracted ring of 7fe82e1,
hand deck of `tools/band_switch.py plates`), the n side's plates sat at 0.29 to 0.37 V 20 ns after
the start and rose 41 to 42 mV over the next 100 ns, while the p side's held at 0.69 to 0.76 V
within 1 mV. The n side's plates swung down to −0.32 V, so each cycle the switch's drain
junction and channel clamped them. This is the drift behind review S1 (the ring at fixed controls
speeding up by about 0.3 % a µs in the loop bench's transistor runs).

**Fix.** Each unit group has a keeper: a PMOS from the node x to the plate, gate on the group's bit
and body on vdd. With the bit off, the keeper holds the plate near x's own mean, so the plate
swings with x inside the rails. With the bit on, its gate is at vdd and it carries no current. A
keeper to a rail would put the plate's mean on that rail, and its swing of about 0.75 V
(amplitude) would then pass vdd (the PMOS's junction, and more than 1.8 V across the switch) or
vss (the switch's junction and channel). Tied to x, the keeper's resistance hardly matters,
because a unit whose capacitor it shorts leaves only its plate's parasitics on the node. What
loads the node is the keeper's own gate and junctions, so the smallest device is the weakest
load: 0.42/0.15 µm for every bit.

| plate level, ss, code 0, vctrl at vdd/2 | 7fe82e1 (floating) | keepers |
|---|---|---|
| p side, cycle average at 20 ns | 0.69 to 0.76 V | 0.88 to 0.99 V |
| n side, cycle average at 20 ns | 0.29 to 0.37 V | 0.88 to 0.99 V |
| drift from 60 to 160 ns | −0.1 to +0.8 mV (p), +40.8 to +42.1 mV (n) | −0.0 to +0.1 mV |
| swing after 100 ns (o0 banks) | −0.33 to 1.61 V | 0.11 to 1.73 V |

Bit 0's plate sits highest (0.99 V) since its unit carries the most parasitic capacitance per
femtofarad of MIM. An opened plate settles with a time constant of 0.8 to 2.4 ns at tt (5 ns on
one n-side bit-3 plate), where the floating plates took up to 7 ns to their cycle level and then
kept creeping (`tools/band_switch.py switch`, note "ring and model benches: band steps read high
right after a unit switched on").

**Drawing.** The keepers sit in a row of their own between each bank and its switches, in one
n-well a link with an n-tap fed from the vdd ring by a met4 line at the link's centre. A keeper's
drain joins the plate's met2 line, its source a met1 line that drops from the bank's first
top-plate strap (via3 to via1, 1.34 µm clear of the capm), and its gate a met3 line from its
switch's gate. The switch row moved out by 3.35 µm, and the block grew from 12 688 to 14 242 µm².
Magic gives each ring node 2.6 fF more wiring (1.5 fF of it to the rails and band lines), and each
plate 0.45 fF more to the rails.

**Tried, not adopted: long-channel keepers.** The first keepers were sized as resistors (W/L 0.21
a unit, 0.42/2 µm for bit 0 to 1.68/1 µm for bit 3), at about ten times a unit's reactance at
500 MHz. In inversion their gates (up to 14 fF for bit 3) hung on the node, and the top band
fell from 894 to 752 MHz at ss (ring bench, row range_high missed, lock_800_inside at 139 %). A
study deck (code 0, vctrl at vdd/2, ss, mean frequency from 30 to 50 ns, the extracted netlist
edited) gave these frequencies:

| ring at ss, code 0 | MHz |
|---|---|
| 7fe82e1 | 821.9 |
| first keeper row, keepers taken out of the netlist | 801.2 |
| first keeper row, 0.42/0.15 µm keepers | 784.3 |
| first keeper row, 0.42/0.15 µm hvt keepers | 785.2 |
| first keeper row, 0.42/0.5 µm keepers | 768.9 |
| first keeper row, the sized keepers | 692.9 |
| compact row, 0.42/0.15 µm keepers (drawn) | 787.8 |

So the keepers now cost about 4 % at the top band: 2 % for the wiring of the row and 2 % for the
devices. Both ring bench rows at the window's top stay met (range_high 851 MHz at ss).
