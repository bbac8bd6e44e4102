* Avequad output buffer
.subckt outbuf vdd vss inp inn out

* ---- stage A: output branch on inp, bias branch on inn; a is low while inp > inn ----
Xmpta spa nba vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ PMOS tail 4x the pair: sets a's rise; sigma(Vth) 8 mV, faster rise tail
Xmnta sna nba vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NMOS tail 4x the pair: sets a's fall; sigma(Vth) 8 mV
Xmp1a nba inn spa vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ bias branch; P = 2.5 N: the PMOS path pulls as the NMOS path
Xmn1a nba inn sna vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ bias branch; pair kept small: tap load ~5.5 fF, its offset costs < 1 ps
Xmp2a a   inp spa vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ output branch, equal to the bias branch
Xmn2a a   inp sna vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ output branch, equal to the bias branch

* ---- stage B: the mirror image, output branch on inn; b is low while inn > inp ----
Xmptb spb nbb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ as stage A
Xmntb snb nbb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as stage A
Xmp1b nbb inp spb vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ as stage A
Xmn1b nbb inp snb vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ as stage A
Xmp2b b   inn spb vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ as stage A
Xmn2b b   inn snb vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ as stage A

* ---- first inverters: c high while inp > inn, d its complement ----
Xmpc c a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P = 2N: threshold near mid-supply; sigma(Vth) 20 mV
Xmnc c a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.0 um: 0.5 um doubled the c/d share of the duty spread
Xmpd d b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as on c
Xmnd d b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as on c

* ---- cross-coupled pair c <-> d, as strong as the first inverters: aligns their crossings ----
Xmpxc d c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x: half strength left 35 ps of skew at c (doc/notes)
Xmnxc d c vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1x; the stages still overturn it at ss 125 C
Xmpxd c d vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as above
Xmnxd c d vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above

* ---- second inverters: e (to the driver) and its dummy f ----
Xmpe e c vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out ~2.3 into the driver
Xmne e c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fan-out ~2.3 into the driver
Xmpf f d vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ dummy of e: loads d as e loads c
Xmnf f d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ dummy of e

* ---- cross-coupled pair e <-> f, half strength: keeps e on time although f carries no driver ----
Xmpxe f e vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 0.5x of the e inverter
Xmnxe f e vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ 0.5x
Xmpxf e f vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 0.5x
Xmnxf e f vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ 0.5x

* ---- driver: 50 fF pin ----
Xmpo out e vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 50 fF edge ~50 ps at tt; P = 2N: rise = fall within 5 ps over corners
Xmno out e vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ fan-out ~4 from the pin load

* ---- estimated wire loads ----
cw_nba nba vss 2f
cw_nbb nbb vss 2f
cw_spa spa vss 1f
cw_sna sna vss 1f
cw_spb spb vss 1f
cw_snb snb vss 1f
cw_a   a   vss 1.5f
cw_b   b   vss 1.5f
cw_c   c   vss 2f
cw_d   d   vss 2f
cw_e   e   vss 2f
cw_f   f   vss 1.5f
.ends outbuf
