* Four-stage differential ring oscillator

* one stage: op = NOT ip, on = NOT in, outputs cross-coupled
.subckt ring_stage vdd vss vbp vbn vbps vbns ip in op on
* fast inverter: 4/2 um sets the band floor; smaller than the starved switches, so the tuning
* current carries most of the drive and the gain stays even over the window
xmpfa op ip vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfa op ip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfb on in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnfb on in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starved inverter: switches 10/5 um; at 6/3 um they capped the current in the upper half of
* the window and the gain there fell to 0.2-0.4 of the lower half's (ring-starved-saturation.md)
xmpsa op ip spa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnsa op ip sna vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpsb on in spb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnsb on in snb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* starved sources, each split into a fast device on the half's line and a slow device on the
* common slow line, drains together: 16 + 32 um PMOS (4 and 8 x v2i's 4/0.3 diodes) and 8 + 16
* um NMOS (8 and 16 x its 1/0.3 diodes). The split keeps the old 48/0.3 and 24/0.3 in total, so the
* current density and the switches' headroom at the window top at ss stay; L = 0.3 um is twice
* minimum against flicker
xmpca spa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpda spa vbps vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmnca sna vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnda sna vbns vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcb spb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpdb spb vbps vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmncb snb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndb snb vbns vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cross-coupled pair: 5/5 um; NMOS-heavy so the all-high common-mode stage (PMOS in triode
* against it) regenerates; smaller and the latch state holds, larger and the stage stops
* flipping at the bottom of the tuning range (doc/notes/ring-common-mode-latch.md)
xmxpa on op vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxna on op vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxpb op on vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxnb op on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ring_stage

* one node's band capacitor: 15 units of 2.3 x 2.3 um (about 12 fF at tt), 1:2:4:8.
* Unit size: code 15 at the window bottom must reach 455 MHz at ff (cap low) with code 0 at the
* window top still above 1000 MHz at ss; the off-state residue barely grows with the unit.
* Switches: 1 um of minimum-length NMOS per unit (R_on x C_unit ~ 20 ps against a ~150 ps
* stage delay); a wider switch only adds off-state residue through its drain junction.
* Keepers: a minimum PMOS from x to each plate, gate on the bit, so an off unit's plate sits
* near x's mean and swings with it inside the rails. Left floating, the n side's plates dipped to
* -0.32 V on the switch's junction and crept 0.2-0.4 V/us; tied to a rail, a plate would swing
* 0.75 V past it. Tied to x, its resistance hardly matters (a shorted unit leaves only its plate's
* parasitics), but its gate and junctions load the node: at 0.42/0.5 um the top band ran 2 % slower
* than at 0.42/0.15 (doc/notes/ring-bank-keepers.md). Off with its bit on (gate at vdd).
.subckt ring_bank vdd vss x b0 b1 b2 b3
xc0a x n0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xs0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk0 n0 b0 x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a x n1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1b x n1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xs1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 n1 b1 x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a x n2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2b x n2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2c x n2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2d x n2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xs2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 n2 b2 x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3b x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3c x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3d x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3e x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3f x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3g x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc3h x n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xs3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk3 n3 b3 x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bank

.subckt ring vdd vss en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n
* stages (stage 4 twisted: its straight outputs close the loop on o0)
xs1 vdd vss vbp12 vbn12 vbps vbns o0n o0p o45p o45n ring_stage
xs2 vdd vss vbp12 vbn12 vbps vbns o45n o45p o90p o90n ring_stage
xs3 vdd vss vbp34 vbn34 vbps vbns o90n o90p o135p o135n ring_stage
xs4 vdd vss vbp34 vbn34 vbps vbns o135p o135n o0p o0n ring_stage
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
* start kick on o0 only: o0p pulled low by enb, o0n pulled high by en. NMOS 4 um outpulls stage
* 4's PMOS side while en is low, except at ss, 1.71 V, 125 C, where the ring keeps running with
* en low; PMOS 8 um is as strong on o0n
xmk0p o0p enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk0n o0n en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* kick dummy on o90: loads the Q tap as the kick loads the I tap, so both halves stay balanced.
* Drawn as the kick's mirror image, where o90n is the inner wire, so the NMOS sits on o90n;
* no pull devices on o45 and o135 (drain area kept off the nodes for speed)
xmk90n o90n vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk90p o90p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ring
