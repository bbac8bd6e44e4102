* Stand-ins for the pump-by-lock-state test, no kit: a bias block of resistors and a pump of
* 100 uA (up into vctrl, dn out of it, 2 % a volt of slope) that runs at 0.3 (up) and 0.32 (dn)
* of its current while lock is low
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1meg
.ends
.subckt bias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int
r1 ib_cp vss 1meg
r2 ib_v2i vss 1meg
r3 ib_div vss 1meg
r4 ib_gil vss 1meg
r5 ib_int vss 1meg
.ends
.subckt cp vdd vss en ib up upb dn dnb vctrl lock
r1 ib vdd 1meg
bup vdd vctrl i = 100u * (1 - 0.02 * v(vctrl)) * (v(up) > 0.9 ? 1 : 0) * (v(lock) > 0.9 ? 1 : 0.3)
bdn vctrl vss i = 100u * (1 + 0.02 * v(vctrl)) * (v(dn) > 0.9 ? 1 : 0) * (v(lock) > 0.9 ? 1 : 0.32)
.ends
