* cp: cascoded current-steering charge pump

.subckt cp vdd vss en ib up upb dn dnb vctrl lock

* ---- enable inverter
xmen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ logic inverter, minimum
xmen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x for equal edges

* ---- lock inverter
xmlk1 lockb lock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ logic inverter, minimum
xmlk2 lockb lock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ switches once a lock

* ---- PMOS reference: self-biased cascoded diode (ib sinks 10 uA)
xmpr  xr  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ unit source (one output finger)
xmprc vpg ib xr  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ unit cascode (one output finger)
xrp   vpg ib  vss sky130_fd_pr__res_high_po_0p69 l=36                                      $ ~18 kOhm: 10 uA x rp sets the source's Vsd ~ 0.18 V

* ---- enable gating of the PMOS output gate line
* en cuts the output gate lines and parks the steering switches; the references and the follower
* stay on, so dum keeps following vctrl (doc/notes/cp-en-charge-sharing.md, cp-en-feedthrough.md).
xmtgn vpg en  vpgo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ transmission gate, carries no dc current
xmtgp vpg enb vpgo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu  vpgo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ off: output sources' gates to vdd

* ---- lock: seven of the ten fingers steered into dum while lock is low
* While lock is low the loop runs on the whole static gain, about 3.3 times the fast gain it has
* in lock, so seven of the ten fingers are kept off vctrl and Icp is 30 uA: the crossover is then
* the same in both states. Their gates stay on the bias lines and the switches sit between their
* sources and cascodes (below), so neither the bias lines nor pc and nc see a step when lock
* rises: switching the gates instead collapsed both currents for 10 to 30 ns and put about 70 fC
* of net charge into vctrl (doc/notes/cp-lock-edge.md). While lock is low the seven up and the
* seven down sources meet at dum, so their currents cancel there and the follower takes only
* their mismatch.

* ---- 1x PMOS copy feeding the NMOS reference
xmpk  xk  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ equal to the unit source (always on)
xmpkc vnc ib  xk  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ equal to the unit cascode

* ---- NMOS reference: self-biased cascoded diode
xrn   vnc vng vss sky130_fd_pr__res_high_po_0p69 l=42                                      $ ~20 kOhm: Vds of the NMOS source ~ 0.2 V
xmnrc vng vnc xn  vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode (one output finger)
xmnr  xn  vng vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source (one output finger)
* ---- enable gating of the NMOS output gate line
xmtgn2 vng en  vngo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ transmission gate, carries no dc current
xmtgp2 vng enb vngo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd  vngo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ off: output sinks' gates to vss

* ---- steering gates: out switches held off while en is low
* Each pair's two gates pass the same kit cell, so the pfd's 100 ps lead of the out gate over the
* dummy gate is kept; the dummies keep toggling into dum while en is low. The _1 cells' slower
* edges gave the smallest net charge at zero error (pumpq at ss: 1.7 fC, 4.7 fC with _2 cells).
xgu   upb enb vss vss vdd vdd upbg sky130_fd_sc_hd__or2_1    $ out PMOS gate: held high (off) while en is low
xgud  up  vss vss vss vdd vdd upg  sky130_fd_sc_hd__or2_1    $ dummy PMOS gate: same cell, input tied inactive
xgd   dn  en  vss vss vdd vdd dng  sky130_fd_sc_hd__and2_1   $ out NMOS gate: held low (off) while en is low
xgdd  dnb vdd vss vss vdd vdd dnbg sky130_fd_sc_hd__and2_1   $ dummy NMOS gate: same cell, input tied inactive

* ---- up branch: source, cascode, steering pair
* The 8 um unit finger is kept, so the two devices bin as the ten-finger device did.
xmps3  ps  vpgo vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ 3 unit fingers, always on: 30 uA while lock is low; W/L 160 in all for Vov ~0.12 V
xmps7  ps7 vpgo vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32   $ 7 unit fingers, always on: through their cascodes with lock (100 uA in all); L 0.5 for ro and matching
xmpsc3 pc  ib   ps  vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ 3 unit cascode fingers
xmpsc7 pc  ib   pcs vdd sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ 7 unit cascode fingers, carry current with lock
xmpl7  pcs  lockb ps7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ lock high: sources to cascodes; ~12 mV at 70 uA, a small share of the sources' 0.18 V
xmpkn7 ps7  lockb dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ lock low: sources into dum (transmission gate, dum 0.4 to vdd - 0.4 V)
xmpkp7 ps7  lock  dum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpo  vctrl upbg pc vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ out switch: up high -> into vctrl; 12 um for ~40 mV at 100 uA (headroom)
xmpd2 dum   upg  pc vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ dummy switch, equal to the out switch

* ---- down branch: steering pair, cascode, source
xmno  vctrl dng  nc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ out switch: dn high -> out of vctrl
xmnd2 dum   dnbg nc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy switch, equal to the out switch
* 10 copies of the unit cascode and source, as separate devices: one nf=10 device lands in another
* model bin than the unit and mirrors 11.5x, not 10x (doc/notes/cp-nmos-ratio.md). Copies 3 to 9
* carry current through their cascodes only with lock.
xmnsc0 nc  vnc ns  vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc1 nc  vnc ns  vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc2 nc  vnc ns  vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc3 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc4 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc5 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc6 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc7 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc8 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnsc9 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.25 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit cascode copy
xmnl7  ncs lock  ns7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ lock high: sources to cascodes; ~10 mV at 70 uA
xmnkn7 ns7 lockb dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lock low: sources from dum (transmission gate)
xmnkp7 ns7 lock  dum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmns0  ns  vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA (W/L 52 in all: Vov ~0.12 V)
xmns1  ns  vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns2  ns  vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns3  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns4  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns5  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns6  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns7  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns8  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA
xmns9  ns7 vngo vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ unit source copy, 10 uA

* ---- unity-gain amplifier holding dum at vctrl: NMOS-pair OTA || PMOS-pair OTA, outputs tied
* NMOS (lvt) pair, 10 uA tail, PMOS mirror load; works from vctrl ~ 0.5 V up
xman1 a1  vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, lvt for the low end
xman2 dum dum   tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmal1 a1  a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ mirror load
xmal2 dum a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmant tn  vng vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ tail = unit source, 10 uA
* PMOS pair, 10 uA tail, NMOS mirror load; works from vctrl ~ vdd - 0.6 V down
xmap1 b1  vctrl tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ input pair
xmap2 dum dum   tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl1 b1  b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ mirror load
xmbl2 dum b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmapt tp  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ tail = unit source, 10 uA
* dum holding capacitor: keeps dum within ~0.1 V during a 1 ns one-sided pulse (100 fC)
xcd1  dum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                         $ ~0.8 pF
xcd2  dum vss sky130_fd_pr__cap_mim_m3_2 w=20 l=20                                         $ ~0.8 pF, stacked over xcd1

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwenb  enb  vss 3f
cwvpg  vpg  vss 2f
cwib   ib   vss 3f
cwvpgo vpgo vss 3f
cwlockb lockb vss 4f
cwvng  vng  vss 3f
cwvngo vngo vss 2f
cwvnc  vnc  vss 2f
cwxr   xr   vss 1.5f
cwxk   xk   vss 1.5f
cwxn   xn   vss 1.5f
cwps   ps   vss 1.5f
cwpc   pc   vss 2f
cwns   ns   vss 1.5f
cwnc   nc   vss 2f
cwps7  ps7  vss 1.5f
cwpcs  pcs  vss 1.5f
cwns7  ns7  vss 1.5f
cwncs  ncs  vss 1.5f
cwdum  dum  vss 4f
cwa1   a1   vss 2f
cwb1   b1   vss 2f
cwtn   tn   vss 2f
cwtp   tp   vss 2f
cwupbg upbg vss 1.5f
cwupg  upg  vss 1.5f
cwdng  dng  vss 1.5f
cwdnbg dnbg vss 1.5f
.ends cp
