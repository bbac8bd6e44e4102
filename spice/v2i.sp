* v2i: complementary voltage-to-current converter and ring bias (SKY130, 1.8 V)
*
* The tuning current it = I0 - IF + IN(vctrl) - IP(vctrl) rises monotonically over the whole
* control window 0.4 ... vdd - 0.4 V (design review D5):
*   IN = (vctrl - VGS_lvt) / RN   NMOS (lvt) degenerated transconductor mn1/rn; it conducts from
*                                 vctrl ~ 0.5 V up, its drain folded through the PMOS cascode mc
*                                 from the fixed source IF, so mn1 keeps VDS up to the window top;
*   IP = (vdd - vctrl - VSG) / RP PMOS degenerated transconductor mp1/rp; it conducts from the
*                                 bottom of the window to vctrl ~ 0.9 V and falls as vctrl rises.
* Node d1 sums IF - IN + IP (both falling with vctrl); x takes I0 minus a copy of it, so the
* NMOS diode md2 carries it, rising with slope 1/RN + 1/RP. I0 (5.25 x ib) exceeds IF (4 x ib)
* plus the largest IP, so x never starves.
* Halves: 2 x it is drawn from each of the PMOS diodes vbp12 and vbp34; itr12 / itr34 are
* current inputs (the integrator's PMOS drains) into NMOS diodes whose x 2 copies are drawn from
* the same PMOS diodes, so each half's current is it + itr (the PMOS diode carries twice that).
* vbn12 / vbn34 are NMOS diodes fed by 1/2 PMOS copies. The ring's starved sources carry
* 24 x (it + itr).
* Figures (scratch, schematic, itr = 0; benches/v2i.sp holds the signed-off slope):
*   half current at vmid: 20 uA at tt (the vbp diode carries twice it); the ring sources carry
*   24 x that.
*   window 0.4 -> vdd - 0.4: 3.4 -> 32 uA tt, 6.0 -> 27 uA ss, 1.1 -> 37 uA ff.
*   itr12 / itr34 sit at 0.45 ... 0.75 V (an NMOS diode 2/1, 0 ... 25 uA).
* en low: ib gate pulled to vdd (mirrors off), rp cut, vbp* to vdd and vbn* to vss (ring's
* starved path off). Power at tt: about 0.31 mW at vmid (170 uA).
*
* Ports: vdd vss en ib vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34
.subckt v2i vdd vss en ib vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34

* en inverter (minimum size)
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwenb enb vss 3.5f

* bias input: diode for the 10 uA that bias sinks; L = 2 um for matching of the copies
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I0 = 5.25 x ib = 52 uA into x: IF + the largest IP (~10 uA, ff) + 2.5 uA floor
xmi0 x ib vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=2 ad=3.045 as=3.045 pd=21.58 ps=21.58
* IF = 4 x ib = 40 uA: above the largest IN (~30 uA at ff, window top)
xmif f ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwib ib vss 2.5f

* NMOS transconductor: lvt so it conducts from vctrl ~ 0.5 V; W/L = 8 keeps VGS change small
* against the 1/RN slope
xmn1 f vctrl rn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RN ~ 23 kohm: 1/RN sets the upper half of the slope
xrn rn vss vss sky130_fd_pr__res_high_po_0p35 l=25
* folding cascode, gate on vss: f sits ~ 1.2 V, so mn1 stays saturated to the window top
xmc d1 vss f vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwf f vss 2f

* PMOS transconductor: W/L = 16 for a low VSG; RP ~ 23 kohm sets the lower half of the slope
xmp1 d1 vctrl rp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrp rt rp vss sky130_fd_pr__res_high_po_0p35 l=25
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

* half bias diodes: the PMOS diode (2/0.5) carries 2 x (it + itr), 1/12 of a ring PMOS source
* (24/0.5); its 1/2 copy (1/0.5) feeds the NMOS diode (0.5/0.5), 1/24 of a ring NMOS source.
* Twice the current on the PMOS side makes vbp* settle as fast as vbn* (~2 ns)
xmp12 vbp12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc12 vbn12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn12 vbn12 vbn12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp34 vbp34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc34 vbn34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn34 vbn34 vbn34 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
