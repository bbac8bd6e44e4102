* ring: four-stage differential ring oscillator with 16 capacitor bands (SKY130, 1.8 V)
*
* Each stage, per side: a fast inverter (always on) in parallel with a current-starved inverter
* whose PMOS source hangs on vbp and NMOS source on vbn (the v2i mirror gates).
* The fast share sets the band's floor and the edge rate; the starved share is the tuning reach.
* A cross-coupled inverter pair between the two outputs of every stage makes the ring
* differential: it is sized so that the common-mode latch state (p = n, alternating H/L around
* the ring, a DC solution of any even-stage pseudo-differential ring) is unstable (design review
* D4), yet not so strong that a stage stops flipping at the lowest tuning current.
* Stage 4 closes the loop with a twist, so each tap lags the previous one by 45 degrees:
*   o45 = stage 1 (o0), o90 = stage 2 (o45, Q), o135 = stage 3 (o90), o0 = stage 4 (o135, I).
* Bands: every output node carries a bank of cap_mim_m3_1 units, 1:2:4:8 on b0..b3, each group's
* bottom plate switched to vss by an NMOS (b = 1 adds the capacitance; code 0 is fastest).
* en low holds o0p low and o0n high (start kick); releasing en starts the ring from a
* differential state. The kick devices and their dummies load every node alike.
* Switching devices use minimum L: at 2 x L the fast path misses 880 MHz at ss (see
* doc/notes/ring-speed-vs-length.md); the starved current sources, which carry the tuning and
* most of the low-frequency noise up-conversion, use L = 0.5 um.
*
* Ports: vdd vss en vbp12 vbn12 vbp34 vbn34 b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n

* one stage: op = NOT ip, on = NOT in, outputs cross-coupled
.subckt ring_stage vdd vss vbp vbn ip in op on
* fast inverter: 6/3 um at minimum L sets the band floor; Wp = 2 Wn for equal edges
xmpfa op ip vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnfa op ip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpfb on in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnfb on in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* starved inverter: switches 6/3 um (at 4/2 um they, not the sources, capped the current at the
* top of the window: see doc/notes/ring-starved-saturation.md)
xmpsa op ip spa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnsa op ip sna vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpsb on in spb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnsb on in snb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* starved sources: 24 x the v2i half current (PMOS 12 x a 2/0.5 diode that carries twice it,
* NMOS 24 x a 0.5/0.5 diode), L = 0.5 um against flicker; the gate area on vbp* is kept small
* so the bias settles in a few ns (the tuning path is inside the PLL's loop)
xmpca spa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnca sna vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcb spb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmncb snb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cross-coupled pair: 5/5 um; NMOS-heavy so the all-high common-mode stage (PMOS in triode
* against it) regenerates; smaller and the latch state holds, larger and the stage stops
* flipping at the bottom of the tuning range (doc/notes/ring-common-mode-latch.md)
xmxpa on op vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxna on op vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxpb op on vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxnb op on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* internal source nodes: 1 fF + 0.5 fF a fan-out
cwspa spa vss 1.5f
cwsna sna vss 1.5f
cwspb spb vss 1.5f
cwsnb snb vss 1.5f
.ends ring_stage

* one node's band capacitor: 15 units of 2.2 x 2.2 um (about 11 fF at tt), 1:2:4:8.
* Unit size: 15 units switched in must slow the ring >= 2.3 x against the node's fixed
* capacitance (devices, 10 fF wire, tap load, off-state residue), also at cap low (ff).
* Switches: 1 um of minimum-length NMOS per unit (R_on x C_unit ~ 20 ps against a ~150 ps
* stage delay); a wider switch only adds off-state residue through its drain junction.
.subckt ring_bank vdd vss x b0 b1 b2 b3
xc0a x n0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1a x n1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc1b x n1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2a x n2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2b x n2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2c x n2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2d x n2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3a x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3b x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3c x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3d x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3e x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3f x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3g x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc3h x n3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ring node wire load incl. the bank routing (10 fF by the project's rule)
cwx x vss 10f
* bottom-plate nets: 1 fF + 0.5 fF a unit
cwn0 n0 vss 1.5f
cwn1 n1 vss 2f
cwn2 n2 vss 3f
cwn3 n3 vss 5f
.ends ring_bank

* start kick and its dummies: one NMOS to vss and one PMOS to vdd on every node
.subckt ring_hold vdd vss x gn gp
* NMOS 4 um: with the cross-coupled NMOS it outpulls stage 4's PMOS side while en is low
xmhn x gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS 8 um: the same strength on the o0n side
xmhp x gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ring_hold

.subckt ring vdd vss en vbp12 vbn12 vbp34 vbn34 b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n
* stages (stage 4 twisted: its straight outputs close the loop on o0)
xs1 vdd vss vbp12 vbn12 o0n o0p o45p o45n ring_stage
xs2 vdd vss vbp12 vbn12 o45n o45p o90p o90n ring_stage
xs3 vdd vss vbp34 vbn34 o90n o90p o135p o135n ring_stage
xs4 vdd vss vbp34 vbn34 o135p o135n o0p o0n ring_stage
* band capacitors, one bank a node
xbk0p vdd vss o0p b0 b1 b2 b3 ring_bank
xbk0n vdd vss o0n b0 b1 b2 b3 ring_bank
xbk45p vdd vss o45p b0 b1 b2 b3 ring_bank
xbk45n vdd vss o45n b0 b1 b2 b3 ring_bank
xbk90p vdd vss o90p b0 b1 b2 b3 ring_bank
xbk90n vdd vss o90n b0 b1 b2 b3 ring_bank
xbk135p vdd vss o135p b0 b1 b2 b3 ring_bank
xbk135n vdd vss o135n b0 b1 b2 b3 ring_bank
* en inverter (minimum size: switches once)
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwenb enb vss 2f
* kick on o0 (o0p pulled low by enb, o0n pulled high by en), dummies elsewhere
xh0p vdd vss o0p enb vdd ring_hold
xh0n vdd vss o0n vss en ring_hold
xh45p vdd vss o45p vss vdd ring_hold
xh45n vdd vss o45n vss vdd ring_hold
xh90p vdd vss o90p vss vdd ring_hold
xh90n vdd vss o90n vss vdd ring_hold
xh135p vdd vss o135p vss vdd ring_hold
xh135n vdd vss o135n vss vdd ring_hold
.ends ring
