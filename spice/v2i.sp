* Voltage-to-current converter and ring bias

.subckt v2i vdd vss en ib vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns lock

* ---- enable and lock inverters (minimum size)
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlki lockb lock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlkp lockb lock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwenb enb vss 3.5f
cwlockb lockb vss 2f

* ---- bias input: diode for the 10 uA that bias sinks; 8/1 um keeps VSG near 1.1 V at ss
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwib ib vss 3f
* filtered copy for the fast core's standing currents: 2 Mohm into its gates and 3.2 pF of MIM to
* vdd, a pole near 20 kHz, so the bias block's noise stays out of the fast path. Bypassed while
* lock is low, so start-up and the band search see the bias at once
xrib ib ibf vss sky130_fd_pr__res_xhigh_po_0p35 l=350
xcib ibf vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmbpn ib lockb ibf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbpp ib lock ibf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwibf ibf vss 3f

* ==== slow core: the tuning current it(vctrl) for the slow line (the former single core)
* I0 = 9.65 x ib into xs: IF plus the largest IP plus the floor of the tuning current, which sets
* the bottom of each band
xmi0s xs ib vdd vdd sky130_fd_pr__pfet_01v8 w=77.2 l=1 ad=22.388 as=22.388 pd=154.98 ps=154.98
* IF = 8 x ib = 80 uA: twice IN + IN2 at the window top at ff (37 uA), so the cascode stays on
xmifs fs ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* NMOS transconductor: standard Vt, so IN starts near vctrl = 0.6 V and the lower half of the
* window is tuned mostly by IP; W/L = 8 keeps VGS change small against the 1/RN slope
xmn1s fs vctrl rns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RN ~ 26 kohm: with IP faded out above vdd/2, 1/RN sets the slope there
xrns rns vss vss sky130_fd_pr__res_high_po_0p35 l=28
* folding cascode, gate on vss: fs sits ~ 1.2 V, so mn1s stays saturated to the window top
xmcs d1s vss fs vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwfs fs vss 2.5f
* second NMOS transconductor for the top of the window: 1.4 x ib into RN2 (~28 kohm) lifts its
* source about 0.4 V, so IN2 starts near vctrl = 1.0 V and steepens the upper half
xmn2s fs vctrl rn2s vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn2s rn2s vss vss sky130_fd_pr__res_high_po_0p35 l=30
xmio2s rn2s ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
cwrn2s rn2s vss 1.5f
* PMOS transconductor: W/L = 16 for a low VSG; RP ~ 37 kohm sets the slope of the lower half
xmp1s d1s vctrl rps vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrps rts rps vss sky130_fd_pr__res_high_po_0p35 l=40
* en switch on top of rps: 8/0.15 um, a few mV at 10 uA
xmens rts enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwrps rps vss 1.5f
* d1s = IF - IN + IP, copied 1:1 into xs; L = 2 um for the subtraction's accuracy
xmd1s d1s d1s vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1ms xs d1s vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwd1s d1s vss 3f
* md2s carries it (4/1); mts draws twice it (8/1) through the slow PMOS diode
xmd2s xs xs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmts vbpsd xs vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwxs xs vss 3f

* ---- slow diodes: PMOS 4/0.3 at 2 it (the ring's 32/0.3 slow sources are 16 x it, two thirds
* of the tuning current); its 1/2 copy (2/0.3) feeds the NMOS diode 1/0.3 (16/0.3 in the ring).
* The diodes keep the former half diodes' geometry, so the copies' narrow-width and drain-voltage
* errors stay as the static curve had them
xmps vbpsd vbpsd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcsl vbnsd vbpsd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns vbnsd vbnsd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwpsd vbpsd vss 2f
cwnsd vbnsd vss 2f

* ---- slow filter: each diode reaches its line through 10 Mohm of xhigh_po, the ring's gates on
* the line as the capacitor. Locked, tau ~ 7 us (pole near 20 kHz), so the slow path's noise
* above it is filtered. lock low (preset, band search, acquisition, relock): bypassed, so the line
* follows its diode within a few ns and the loop acquires on the whole static gain. No MIM on the
* PMOS line: its 0.7 pF of gates gives the pole, and the line stays as fast as the others while
* bypassed
xrsp vbpsd vbps vss sky130_fd_pr__res_xhigh_po_0p35 l=1750
xrsn vbnsd vbns vss sky130_fd_pr__res_xhigh_po_0p35 l=1750
* NMOS line: its ring gates are half as wide, so 0.35 pF of MIM gives it the PMOS line's tau
xcns vbns vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* bypass switches: transmission gates, minimum length; no dc current through them in operation
xmspn vbpsd lockb vbps vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmspp vbpsd lock vbps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnn vbnsd lockb vbns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnp vbnsd lock vbns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==== fast core: the slow core at twice its currents (devices twice as wide, resistors two in
* parallel), standing currents from the filtered ibf; its x node carries 2 it
xmi0f xf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=154.4 l=1 ad=44.776 as=44.776 pd=309.98 ps=309.98
xmiff ff ibf vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=257.58 ps=257.58
xmn1f ff vctrl rnf vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnfa rnf vss vss sky130_fd_pr__res_high_po_0p35 l=28
xrnfb rnf vss vss sky130_fd_pr__res_high_po_0p35 l=28
xmcf d1f vss ff vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
cwff ff vss 2.5f
xmn2f ff vctrl rn2f vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn2fa rn2f vss vss sky130_fd_pr__res_high_po_0p35 l=30
xrn2fb rn2f vss vss sky130_fd_pr__res_high_po_0p35 l=30
xmio2f rn2f ibf vdd vdd sky130_fd_pr__pfet_01v8 w=22.4 l=1 ad=6.496 as=6.496 pd=45.78 ps=45.78
cwrn2f rn2f vss 1.5f
xmp1f d1f vctrl rpf vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrpfa rtf rpf vss sky130_fd_pr__res_high_po_0p35 l=40
xrpfb rtf rpf vss sky130_fd_pr__res_high_po_0p35 l=40
xmenf rtf enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwrpf rpf vss 1.5f
xmd1f d1f d1f vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd1mf xf d1f vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwd1f d1f vss 3f
* md2f carries 2 it; each half draws it 1:1 through its fast PMOS diode. The fast core's NMOS
* mirrors have four times the slow core's gate area, since their flicker reaches the ring
xmd2f xf xf vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt12 vbp12 xf vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt34 vbp34 xf vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwxf xf vss 3f

* ---- trim inputs: NMOS diodes (24/4, area against flicker), copied x 2.4 (57.6/4) into the halves' fast PMOS diodes:
* the integrator's 9 +/- 9 uA moves the ring's sources as far as the former 3 +/- 3 uA did through
* the 24:1 sources
xma12 itr12 itr12 vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb12 vbp12 itr12 vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=4 ad=16.704 as=16.704 pd=115.78 ps=115.78
xma34 itr34 itr34 vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb34 vbp34 itr34 vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=4 ad=16.704 as=16.704 pd=115.78 ps=115.78
cwi12 itr12 vss 2f
cwi34 itr34 vss 2f

* ---- fast half diodes: PMOS 4/0.3 at 2 (it + itr), a quarter of the ring's 16/0.3 fast sources;
* its copy feeds the NMOS diode (2/0.3), a quarter of the ring's 8/0.3. Copy ratios of 4 rather
* than 12 and 24 keep each device's noise small at the ring; the NMOS diode's flicker, the largest
* source, falls with its area. The copy is 4.45 rather than 4 um: the 2 um diode copies into the
* ring 10 % weaker than the former 1 um one, whose ratio the static curve keeps
xmp12 vbp12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc12 vbn12 vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.45 l=0.3 ad=1.2905 as=1.2905 pd=9.48 ps=9.48
xmn12 vbn12 vbn12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp34 vbp34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc34 vbn34 vbp34 vdd vdd sky130_fd_pr__pfet_01v8 w=4.45 l=0.3 ad=1.2905 as=1.2905 pd=9.48 ps=9.48
xmn34 vbn34 vbn34 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp12 vbp12 vss 3f
cwn12 vbn12 vss 2f
cwp34 vbp34 vss 3f
cwn34 vbn34 vss 2f

* ---- disable: minimum switches
xmoffb ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffbf ibf en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp12 vbp12 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp34 vbp34 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffps vbpsd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn12 vbn12 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn34 vbn34 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffns vbnsd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends v2i
