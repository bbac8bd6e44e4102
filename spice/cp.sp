* cp: cascoded current-steering charge pump

.subckt cp vdd vss en ib up upb dn dnb vctrl lock

* ---- enable inverter
xmen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ logic inverter, minimum
xmen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x for equal edges

* ---- lock phases: lockb through an inverter, lockp through an always-on transmission gate
* Both phases move together, so the up and the down fingers join their cascodes at the same moment
* and the charge that fills pcs cancels the charge that empties ncs. Driven from lock and lockb
* alone, the NMOS side switched one inverter delay before the PMOS side and put -24 fC into vctrl
* at ss when the edge met a reset pulse.
xmlk1 lockb lock vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ 2.5x the minimum for the 2.5x switch gates on lockb
xmlk2 lockb lock vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78     $ switches once a lock
xmlkn lock  vdd  lockp vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as the inverter, for its delay
xmlkp lock  vss  lockp vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- PMOS reference: self-biased cascoded diode (ib sinks 10 uA)
* Every PMOS source and cascode is built of 4 um fingers at 5 uA each: the reference has 2, an
* output finger 5 (25 uA), so each copy is an integer count of one finger and bins alike.
xmpr  xr  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 2 fingers, 10 uA
xmprs xrs vss xr  vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18   $ always on: the lock switch's drop at its current density (4.4 uA/um)
xmprc vpg ib xrs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 2 cascode fingers
xrp   vpg ib  vss sky130_fd_pr__res_high_po_0p69 l=28                                      $ ~14 kOhm: source Vsd ~0.23 V at ss; 36 (18 kOhm) left the cascode 87 mV at the top

* ---- enable: en only parks the out switches (steering gates below)
* The sources, references and follower stay on while en is low, so dum keeps following vctrl
* (doc/notes/cp-en-charge-sharing.md) and Icp is there at once when en rises. Cutting the sources'
* gate lines instead left Idn at half its value 50 ns after en rose: the 1 um NMOS sources put
* about 1.2 pF on their line, which the 25 uA reference recharges.

* ---- lock: seven of the ten fingers steered into dum while lock is low
* While lock is low the loop runs on the whole static gain, about 3.3 times the fast gain it has
* in lock, so seven of the ten fingers are kept off vctrl and Icp is 75 uA: the crossover is then
* the same in both states. Their gates stay on the bias lines and the switches sit between their
* sources and cascodes (below): switching the gates instead collapsed both currents for 10 to
* 30 ns and put about 70 fC of net charge into vctrl (doc/notes/cp-lock-edge.md). While lock is
* low the seven fingers run through replica cascodes into dum, where the up and the down currents
* cancel and the follower takes only their mismatch. The sources then sit at the same voltage in
* both states. Steered straight into dum, ps7 and ns7 swung 0.45 and 0.52 V at the edge, which
* kicked ib and vnc by 0.16 and 0.18 V through the devices' capacitance; the bias lines took
* 40 ns to return, and the lock edge read 29.9 fC at ss (doc/notes/pump-filter-c2.md).

* ---- PMOS copy feeding the NMOS reference
* The NMOS reference is fed from the PMOS one, so the noise of ib and of the PMOS reference
* moves Iup and Idn alike and cancels while both are on.
xmpk  xk  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ one output finger, 25 uA (always on)
xmpks xks vss xk  vdd sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ always on, as xmprs
xmpkc vnc ib  xks vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ one output finger's cascode

* ---- NMOS reference: self-biased cascoded diode
xrn   vnc vng vss sky130_fd_pr__res_high_po_0p69 l=16.1                                    $ ~8.1 kOhm: 25 uA x rn sets the NMOS source's Vds ~ 0.2 V
xmnrc vng vnc xns vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58     $ unit cascode (one output finger)
xmnrs xns vdd xn  vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78     $ always on: the lock switch's drop at its current density (12 uA/um)
xmnr  xn  vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source (one output finger); its flicker, ten times over, leads the pump's noise

* ---- steering gates: out switches held off while en is low
* Each pair's two gates pass the same kit cells, so the pfd's 100 ps lead of the out gate over the
* dummy gate is kept; the dummies keep toggling into dum while en is low. Each gate is a nor2 or
* nand2 and an inv_4: the 30 um PMOS gates then switch about as fast as the 12 um ones did from
* or2_1, and the PMOS and NMOS out switches turn on and off within 25 ps of each other. An or2 of
* any size turns its PMOS on late (its internal nor drives the output stage), and the pump's net
* charge at zero error then changed by up to 10 fC over the window (doc/notes/pump-filter-c2.md).
* The PMOS pair's inv_8 closes the float of pc at the end of each pulse: with inv_4 the 30 um out
* gate rose in 76 ps against 26 ps on the NMOS side, and the charge pc gathered went into vctrl.
xgu   upb enb vss vss vdd vdd upbn sky130_fd_sc_hd__nor2_2    $ out PMOS gate: held high (off) while en is low
xgui  upbn vss vss vdd vdd upbg sky130_fd_sc_hd__inv_8   $ drives the 30 um out gate
xgud  up  vss vss vss vdd vdd upn  sky130_fd_sc_hd__nor2_2    $ dummy PMOS gate: same cells, input tied inactive
xgudi upn vss vss vdd vdd upg sky130_fd_sc_hd__inv_8    $ as the out gate
xgd   dn  en  vss vss vdd vdd dnn  sky130_fd_sc_hd__nand2_2   $ out NMOS gate: held low (off) while en is low
xgdi  dnn vss vss vdd vdd dng sky130_fd_sc_hd__inv_4
xgdd  dnb vdd vss vss vdd vdd dnbn sky130_fd_sc_hd__nand2_2   $ dummy NMOS gate: same cells, input tied inactive
xgddi dnbn vss vss vdd vdd dnbg sky130_fd_sc_hd__inv_4

* ---- up branch: source, cascode, steering pair
xmps3  ps  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64     $ 3 output fingers, always on: 75 uA while lock is low; Vov ~0.12 V
xmps7  ps7 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 7 output fingers, always on: through their cascodes with lock (250 uA in all); L 0.5 for ro and matching
xmps3s pss vss  ps  vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58   $ always on, as xmprs
xmpsc3 pc  ib   pss vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64    $ 3 cascode fingers
xmpsc7 pc  ib   pcs vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 7 cascode fingers, carry current with lock
xmpl7  pcs  lockb ps7 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ lock high: sources to cascodes; ~12 mV at 175 uA, a small share of the sources' Vsd
xmpl7r pcsr lockp ps7 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ lock low: sources to the replica cascodes, the same drop
xmpsc7r dum ib  pcsr vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ replica of the 7 cascode fingers, into dum
xmpo  vctrl upbg pc vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58     $ out switch: up high -> into vctrl; 30 um for ~40 mV at 250 uA (headroom)
xmpd2 dum   upg  pc vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58     $ dummy switch, equal to the out switch
* While en is low the dummy is off during each up pulse and pc would rise to vdd: the parked out
* switch then leaked up to 1.8 uA into vctrl (ff). This switch holds pc at dum while en is low.
xmpe  dum   en   pc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- down branch: steering pair, cascode, source
xmno  vctrl dng  nc vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ out switch: dn high -> out of vctrl
xmnd2 dum   dnbg nc vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ dummy switch, equal to the out switch
xmne  dum   enb  nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ holds nc at dum while en is low, as xmpe
* 10 copies of the unit cascode and source, as separate devices: one nf=10 device lands in another
* model bin than the unit and mirrors 11.5x, not 10x (doc/notes/cp-nmos-ratio.md). Copies 3 to 9
* carry current through their cascodes only with lock.
xmnsc0 nc  vnc nss vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc1 nc  vnc nss vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc2 nc  vnc nss vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc3 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc4 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc5 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc6 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc7 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc8 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmnsc9 nc  vnc ncs vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ unit cascode copy
xmns3s nss vdd   ns  vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38   $ always on, as xmnrs
xmnl7  ncs lockp ns7 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58    $ lock high: sources to cascodes; ~10 mV at 175 uA
xmnl7r ncsr lockb ns7 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ lock low: sources to the replica cascodes, the same drop
xmnsc3r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc4r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc5r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc6r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc7r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc8r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmnsc9r dum vnc ncsr vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica cascode copy
xmns0  ns  vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA (W/L 130 in all: Vov ~0.12 V); L 1 um for a quarter of the flicker
xmns1  ns  vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns2  ns  vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns3  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns4  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns5  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns6  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns7  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns8  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA
xmns9  ns7 vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ unit source copy, 25 uA

* ---- unity-gain amplifier holding dum at vctrl: NMOS-pair OTA || PMOS-pair OTA, outputs tied
* Tails of two output fingers (50 uA): 12 V/us on the 4 pF that holds 250 fC, so dum is back at
* vctrl soon after a one-sided pulse (doc/notes/cp-dum-follower-slew.md). Since the locked fingers
* run through replica cascodes, the lock edge no longer leans on the follower: with 25 uA tails it
* read 4.9 / 3.9 / 4.8 fC at tt / ss / ff. The tails stay at 50 uA for the slew.
* NMOS (lvt) pair, 50 uA tail, PMOS mirror load; works from vctrl ~ 0.5 V up
xman1 a1  vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair, lvt for the low end
xman2 dum dum   tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The loads are lvt so a1 stays near vdd - 0.5 V and the input pair saturates up to the window's
* top. With regular loads at ff (cold) a1 sat at 0.75 V, the pair ran in triode at vctrl = vdd - 0.4 V,
* dum fell 78 mV below vctrl and each cycle lost 9 fC refilling pc.
xmal1 a1  a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ mirror load, lvt for the top
xmal2 dum a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmant tn  vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmant2 tn vng vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ tail = two unit sources, 50 uA
* PMOS pair, 50 uA tail, NMOS mirror load; works from vctrl ~ vdd - 0.6 V down
xmap1 b1  vctrl tp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ input pair
xmap2 dum dum   tp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbl1 b1  b1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ mirror load
xmbl2 dum b1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmapt tp  vpg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   $ tail = two output fingers, 50 uA
* dum holding capacitor: keeps dum within ~0.1 V during a 1 ns one-sided pulse (250 fC)
xcd1  dum vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                     $ ~1 pF
xcd2  dum vss sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4                                     $ ~1 pF, stacked over xcd1
xcd3  dum vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                     $ ~1 pF
xcd4  dum vss sky130_fd_pr__cap_mim_m3_2 w=22.4 l=22.4                                     $ ~1 pF, stacked over xcd3

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwenb  enb  vss 3f
cwvpg  vpg  vss 2f
cwib   ib   vss 3f
cwlockb lockb vss 4f
cwlockp lockp vss 4f
cwvng  vng  vss 3f
cwvnc  vnc  vss 2f
cwxr   xr   vss 1.5f
cwxk   xk   vss 1.5f
cwxn   xn   vss 1.5f
cwxns  xns  vss 1f
cwxrs  xrs  vss 1f
cwxks  xks  vss 1f
cwpss  pss  vss 1f
cwnss  nss  vss 1f
cwps   ps   vss 1.5f
cwpc   pc   vss 2f
cwns   ns   vss 1.5f
cwnc   nc   vss 2f
cwps7  ps7  vss 1.5f
cwpcs  pcs  vss 1.5f
cwns7  ns7  vss 1.5f
cwncs  ncs  vss 1.5f
cwpcsr pcsr vss 1.5f
cwncsr ncsr vss 1.5f
cwdum  dum  vss 4f
cwa1   a1   vss 2f
cwb1   b1   vss 2f
cwtn   tn   vss 2f
cwtp   tp   vss 2f
cwupbn upbn vss 1.5f
cwupn  upn  vss 1.5f
cwdnn  dnn  vss 1.5f
cwdnbn dnbn vss 1.5f
cwupbg upbg vss 1.5f
cwupg  upg  vss 1.5f
cwdng  dng  vss 1.5f
cwdnbg dnbg vss 1.5f
.ends cp
