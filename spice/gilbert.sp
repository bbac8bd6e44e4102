* Avequad quadrature detector
.subckt gilbert vdd vss en ib ip in qp qn outp outn

* en inverter: minimum size, static
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias: ib (10 uA sunk by bias) into a PMOS diode; mp1 copies it 1:1 into the NMOS diode mn0
* L = 1 um for mirror accuracy and output resistance; W = 10 um keeps VSG near 1.1 V
xmp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diode: W/L = 4 at 10 uA, VGS ~ 0.65 V, VDSAT ~ 0.12 V (tail headroom at the crossings)
xmn0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off switch: holds the tail line low while en is low
xmoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output cascodes ----
* Without them the tail and quad nodes, which dip to ~0.3 V at every crossing and are recharged
* from whichever output is connected, act as a switched-capacitor conductance (~100 uS) across the
* integrator. The cascodes hold sp/sn at vcas - VGS whatever the outputs do. sp/sn still see
* ~10 kohm (the switching), so the output conductance is gds / (1 + gm x 10 k): L = 4 um for a
* low gds, W = 16 um for gm (~0.25 uS left, an estimate from gds and gm). lvt: VGS ~ 0.6 V.
xmcp outp vcas sp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcn outn vcas sn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode bias: 5 uA (mp2, half of mp0) into two stacked diodes, vcas ~ 1.3 V (tt), so sp/sn
* sit near 0.6 V (the quad stays saturated at its crossings); the outputs may go down to ~0.8 V
xmp2 vcas ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1 vcas vcas vb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en low: pull vcas down too (cascodes off)
xmoffc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- cell A: I on the lower pair, Q on the quad ----
* tail: two mn0 units = 20 uA; at a crossing the pair's common source sits at ~0.9 - 0.68 V,
* so the tail keeps ~0.22 V against a VDSAT of ~0.12 V
xmta ta nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches: lvt, W = 2 um, L = 0.15 um: VGS ~ 0.68 V at 20 uA (headroom above at a crossing),
* ~4 fF of gate each, three gates on each tap side (12 fF);
* sigma(Vt) ~ 8 mV against a ~20 mV/ps crossing slope = 0.4 ps, averaged over the cells
xm1a xa1 ip ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a xa2 in ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a sp qp xa1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a sn qn xa1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5a sn qp xa2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6a sp qn xa2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cell B: Q on the lower pair, I on the quad (same sizes as cell A) ----
xmtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b xb1 qp tb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b xb2 qn tb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b sp ip xb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b sn in xb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b sn ip xb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b sp in xb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads: local nets 1 fF + 0.5 fF a fan-out
cwenb enb vss 2f
cwnb nb vss 3f
cwta ta vss 2f
cwtb tb vss 2f
cwxa1 xa1 vss 2f
cwxa2 xa2 vss 2f
cwxb1 xb1 vss 2f
cwxb2 xb2 vss 2f
cwsp sp vss 3f
cwsn sn vss 3f
cwvcas vcas vss 2.5f
cwvb1 vb1 vss 1.5f
.ends gilbert
