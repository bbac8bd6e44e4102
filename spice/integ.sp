* integ: quadrature-loop integrator and trim steering for Avequad (SKY130, 1.8 V)
*
* Integrator: gilbert sinks its two output currents (2 x 10 uA in total) from outp/outn; the
* matched PMOS loads ml1/ml2 source 10 uA each, and the difference integrates on the grounded MIM
* capacitors c1/c2: d(Voutp - Voutn)/dt = (Ioutn - Ioutp)/C. No resistor leaks the state (the
* common mode is sensed by MOS gates), so the quadrature loop keeps a large DC gain.
* Common-mode feedback: two NMOS pairs compare outp and outn with vref (a kit-resistor divider,
* 0.6 vdd); their vref-side current runs through pa -> pb -> nb -> nc into the load diode md,
* whose gate (cmg) sets the loads. The output nodes with c1/c2 hold the dominant pole; resistor
* degeneration keeps the CMFB pairs' gm low, so the loop crosses below the cmg pole.
* Steering: an lvt NMOS pair on outp/outn with split tails and a kit resistor between the
* sources (gm_eff ~ 1/(rdeg + 2/gm) ~ 1/13 kohm) steers +/-dI; 5:1 PMOS mirrors source
* itr12 = Ic + dI/5 and itr34 = Ic - dI/5 into v2i (Ic = 2 uA). The pair clamps at +/- the
* half-tail, so the trim is limited to +/-2 uA, +/-15 % of v2i's half current at vmid.
* Sign: Q lag > 90 degrees -> gilbert's outp sinks less -> outp rises -> itr12 rises, itr34
* falls -> stages 1-2 faster, stages 3-4 slower -> the lag shrinks.
* Offsets: only those ahead of the integrator matter (the loop removes the rest): ml1/ml2 are
* 20 x 4 um (80 um2 each), sigma(dI)/I ~ 0.7 % in a 30-sample scratch Monte Carlo at 10 uA,
* i.e. 45 degrees x 0.7 % ~ 0.3 degree of quadrature.
* en (quad_en) low: the transmission gate shorts outp to outn (the caps' difference), so the
* trim sits centred (itr12 = itr34 up to the steering match).
* Power (tt): ib 10 + bias line 10 + vref 3.5 + CMFB 10 + 5 + 5 + loads 20 + steering 20 +
* outputs 4 uA ~ 90 uA, 0.16 mW.
*
* Ports: vdd vss en ib outp outn itr12 itr34
.subckt integ vdd vss en ib outp outn itr12 itr34

* en inverter: minimum size, static
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset: transmission gate across the integrator, on while en is low; W gives < 5 kohm on,
* well below the 0.5 pF / 1 MHz loop impedance
xmrn outp enb outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp outp en outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors, outp and outn to vss: 20 x 20 um MIM ~ 0.85 pF each; sets the quad
* loop crossover (~1 MHz with the ring's trim gain) and holds the CMFB's dominant pole
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias: ib (10 uA sunk by bias) into the PMOS diode mp0; mp1 copies it into the NMOS diode mn1
xmp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diode: W/L = 4 at 10 uA; every NMOS tail below is a multiple of this unit
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- loads: matched pair, 20 x 4 um (80 um2 each): sigma(dI)/I ~ 0.7 % at 10 uA in a 30-sample
* scratch Monte Carlo (0.3 degree); a larger gate would pull the cmg pole below the CM loop's
* crossover. VSG ~ 1.3 V, VSD,sat ~ 0.15 V: the outputs may swing to ~1.35 V ----
xml1 outp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml2 outn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* load diode: half a load (same L and current density), 5 uA from mnc
xmd cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- common-mode feedback ----
* reference: kit-resistor divider, 206 k over 309 k (xhigh_po, 0.35 um), vref = 0.6 vdd, 3.5 uA:
* high enough for gilbert's output cascodes, 0.7 V below vdd for the loads
xrv1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=28
xrv2 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=42
* two pairs (outp against vref, outn against vref), sense sides to vdd, vref sides summed into
* na; lvt, W/L = 2/1 at 2.5 uA (VGS ~ 0.55 V): the sources stay >= 0.2 V above vss down to an
* output common mode of 0.75 V, so the tails stay saturated while the loop pulls in
xmc1 vdd outp sc1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 na vref sc2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3 vdd outn sc3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4 na vref sc4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degeneration, ~95 kohm (xhigh_po 0.35 x 13 um) between each pair's sources: G ~ 7.5 uS, about
* 20 uS of load current a volt on each output, so a 1 uA gilbert/load imbalance moves the common
* mode by ~50 mV; the CM loop then crosses near 4 MHz, below the cmg pole (~8 MHz)
xrc1 sc1 sc2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13
xrc2 sc3 sc4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13
* split tails: a quarter unit each (2.5 uA); W = 2, L = 2 rather than W = 1, L = 1, whose
* narrow-width shift costs 18 % of current
xmtc1 sc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc2 sc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc3 sc3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc4 sc4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fold: mpa (PMOS diode, short L so na sits near 0.8 V, headroom for the pairs) -> mpb -> mnb
* -> mnc (1:1:1:1, 5 uA) into the load diode md
xmpa na na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb nd na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc cmg nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- trim steering ----
* lvt pair: gates at the output common mode (0.6 vdd), sources near 0.5 V; W = 4 um, L = 0.5 um
xms1 ds1 outp ss1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 ds2 outn ss2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: high_po 0.35 x 4.5 um ~ 5 kohm between the sources: Gm ~ 1/(5 k + 2/gm) ~ 75 uS,
* full steering (+/-10 uA) at ~ +/-0.13 V of integrator state: the large Gm lifts the quad
* loop's DC gain above the integrator's residual leak (~0.7 uS, mostly gilbert's cascodes)
xrdeg ss1 ss2 vss sky130_fd_pr__res_high_po_0p35 l=4.5
* split tails: one unit (10 uA) each
xmts1 ss1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmts2 ss2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diodes (W = 8, L = 0.5: VSG ~ 1.0 V keeps the pair's drains near 0.8 V) and 5:1 output
* mirrors sourcing into v2i's itr diodes (1:1 with its 13 uA half current at vmid, tt):
* itr = 2 uA each at centre, 0 ... 4 uA at full steering, i.e. +/-15 % of the half current
xmd1 ds1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 ds2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo1 itr12 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmo2 itr34 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78

* estimated wire loads: local nets 1 fF + 0.5 fF a fan-out
cwenb enb vss 2.5f
cwnbias nbias vss 4.5f
cwcmg cmg vss 2.5f
cwvref vref vss 2f
cwsc1 sc1 vss 2f
cwsc2 sc2 vss 2f
cwsc3 sc3 vss 2f
cwsc4 sc4 vss 2f
cwna na vss 2f
cwnd nd vss 2f
cwss1 ss1 vss 2f
cwss2 ss2 vss 2f
cwds1 ds1 vss 2f
cwds2 ds2 vss 2f
.ends integ
