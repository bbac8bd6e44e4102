* Voltage-to-current converter and ring bias

.subckt v2i vdd vss en ib vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34

* en inverter (minimum size)
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwenb enb vss 3.5f

* bias input: diode for the 10 uA that bias sinks; 8/1 um keeps VSG near 1.1 V at ss, where a
* 2/2 um diode took 1.5 V and left the bias output 0.2 V
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I0 = 9.65 x ib into x: IF plus the largest IP plus the floor of the tuning current, which sets
* the bottom of each band
xmi0 x ib vdd vdd sky130_fd_pr__pfet_01v8 w=77.2 l=1 ad=22.388 as=22.388 pd=154.98 ps=154.98
* IF = 8 x ib = 80 uA: twice IN + IN2 at the window top at ff (37 uA), so the cascode stays on
xmif f ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
cwib ib vss 3f

* NMOS transconductor: standard Vt, so IN starts near vctrl = 0.6 V and the lower half of the
* window is tuned mostly by IP; W/L = 8 keeps VGS change small against the 1/RN slope
xmn1 f vctrl rn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RN ~ 26 kohm: with IP faded out above vdd/2, 1/RN sets the slope there
xrn rn vss vss sky130_fd_pr__res_high_po_0p35 l=28
* folding cascode, gate on vss: f sits ~ 1.2 V, so mn1 stays saturated to the window top
xmc d1 vss f vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwf f vss 2.5f

* second NMOS transconductor for the top of the window: 1.4 x ib into RN2 (~28 kohm) lifts its
* source about 0.4 V, so IN2 starts near vctrl = 1.0 V and steepens the upper half, where the
* ring's own gain per uA falls (at ss most)
xmn2 f vctrl rn2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn2 rn2 vss vss sky130_fd_pr__res_high_po_0p35 l=30
xmio2 rn2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
cwrn2 rn2 vss 1.5f

* PMOS transconductor: W/L = 16 for a low VSG; RP ~ 37 kohm sets the slope of the lower half
xmp1 d1 vctrl rp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp rt rp vss sky130_fd_pr__res_high_po_0p35 l=40
* en switch on top of rp: 8/0.15 um, a few mV at 10 uA
xmen rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwrp rp vss 1.5f

* d1 = IF - IN + IP, copied 1:1 into x; L = 2 um for the subtraction's accuracy
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1m x d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwd1 d1 vss 3f
* md2 carries it (4/1); each half draws twice it (8/1) through its PMOS diode
xmd2 x x vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12 vbp12 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt34 vbp34 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwx x vss 3f

* trim inputs: NMOS diodes (2/1), copied x 2 (4/1) into the halves' PMOS diodes
xma12 itr12 itr12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb12 vbp12 itr12 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma34 itr34 itr34 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb34 vbp34 itr34 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwi12 itr12 vss 2f
cwi34 itr34 vss 2f

* half bias diodes: the PMOS diode (4/0.3) carries 2 x (it + itr), 1/12 of a ring PMOS source
* (48/0.3); its 1/2 copy (2/0.3) feeds the NMOS diode (1/0.3), 1/24 of a ring NMOS source.
* Twice the current on the PMOS side makes vbp* settle as fast as vbn*
xmp12 vbp12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc12 vbn12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn12 vbn12 vbn12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp34 vbp34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc34 vbn34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn34 vbn34 vbn34 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwp12 vbp12 vss 3f
cwn12 vbn12 vss 2f
cwp34 vbp34 vss 3f
cwn34 vbn34 vss 2f

* disable: minimum switches
xmoffb ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp12 vbp12 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp34 vbp34 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn12 vbn12 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn34 vbn34 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends v2i
