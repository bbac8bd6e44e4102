* Avequad quadrature integrator
.subckt integ vdd vss en ib outp outn itr12 itr34

* en inverter: minimum size, static
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset: transmission gate across the integrator, on while en is low; W gives < 5 kohm on, so
* the detector's current leaves < 10 mV across it
xmrn outp enb outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp outp en outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors, outp and outn to vss: 6 x 6 um MIM ~ 0.08 pF each, ~0.45 pF a node
* with the devices' own capacitance (~0.67 pF with xcc1/xcc2 below); with gilbert's 0.44 uA/degree,
* the steering's ~30 uS and the ring's ~0.16 degree/uA the quad loop's time constant is near 0.2 us
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bias: ib (10 uA sunk by bias) into the PMOS diode mp0; mp1 copies it into the NMOS diode mn1
xmp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diode: W/L = 4 at 10 uA; every NMOS tail below is a multiple of this unit
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- loads: matched pair, 30 x 6 um (180 um2 each): sigma(dI)/I ~ 0.4 % at 20 uA (scratch
* Monte Carlo of 20 x 4 gave 0.5 %); L = 6 um halves gds (~0.2 uS), the integrator's main leak
* besides gilbert's cascodes. VSG ~ 1.45 V at tt, VSD,sat ~ 0.3 V ----
xml1 outp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xml2 outn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* load diode: half a load (same L and current density), 10 uA from mnc
xmd cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ---- common-mode feedback ----
* reference: kit-resistor divider, 206 k over 309 k (xhigh_po, 0.35 um), vref = 0.6 vdd, 3.5 uA:
* high enough for gilbert's output cascodes, 0.7 V below vdd for the loads
xrv1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=28
xrv2 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=42
* two pairs (outp against vref, outn against vref), sense sides to vdd, vref sides summed into
* na; lvt, W/L = 4/1 at 5 uA (VGS ~ 0.55 V): the sources stay >= 0.2 V above vss down to an
* output common mode of 0.75 V, so the tails stay saturated while the loop pulls in
xmc1 vdd outp sc1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 na vref sc2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 vdd outn sc3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 na vref sc4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration, ~200 kohm (xhigh_po 0.35 x 27 um) between each pair's sources: G ~ 4 uS, about
* 10 uS of load current a volt on each output, so a 1 uA gilbert/load imbalance moves the common
* mode by ~0.1 V. Through this path alone the CM loop (~6 MHz) crosses above the cmg node's pole
* (md's 55 uS into ~2.4 pF of load gates, ~3.6 MHz, tt), so xcc1/xcc2 below carry it
xrc1 sc1 sc2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrc2 sc3 sc4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
* split tails: half a unit each (5 uA); W = 2.2 rather than 2 um makes up their narrow-width
* shift (-9 % at 2 um), so the output common mode sits near vref
xmtc1 sc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmtc2 sc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmtc3 sc3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmtc4 sc4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* fold: mpa (PMOS diode, short L so na sits near 0.8 V, headroom for the pairs) -> mpb -> mnb
* -> mnc (1:1:1:1, 10 uA) into the load diode md
xmpa na na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb nd na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc cmg nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- trim steering ----
* lvt pair, no degeneration: gates at the output common mode (~0.6 vdd), W/L = 24/0.5 at 30 uA a
* side (weak inversion, gm ~ 0.6 mS): +/-30 uA at ~ +/-0.1 V of integrator state
xms1 ds1 outp ss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms2 ds2 outn ss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail: six units (60 uA) on a filtered copy of nbias. Its noise is common to both outputs, so
* it would reach every ring source: 2 Mohm and 0.8 pF of MIM (pole near 20 kHz with the tail's
* gate) keep the bias's noise out. The line settles within the band search (tau ~ 2 us from
* bias_en), so it needs no bypass
xmts ss nbf vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnbf nbias nbf vss sky130_fd_pr__res_xhigh_po_0p35 l=350
xcnbf nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* PMOS diodes (W = 24, L = 0.5: VSG ~ 1.0 V keeps the pair's drains near 0.8 V) and 10:3 output
* mirrors sourcing into v2i's itr diodes: itr = 9 uA each at centre, 0 ... 18 uA at full
* steering, which moves a ring source by +/-72 uA through v2i's fast lines
xmd1 ds1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmd2 ds2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmo1 itr12 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmo2 itr34 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98

* common-mode feed-forward: 10 x 10 um MIM (~0.22 pF) from each output to cmg. Above ~3 MHz the
* loads' gates follow the output common mode directly (loads' gm ~ 0.11 mS each), so the CM loop
* crosses on one pole and settles in ~30 ns; without them it rang at ~8 MHz for ~0.5 us after the
* ring started. cmg is a common-mode node, so each adds ~0.22 pF to its output's integrating C
xcc1 outp cmg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 outn cmg sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
cwss ss vss 2f
cwnbf nbf vss 2f
cwds1 ds1 vss 2f
cwds2 ds2 vss 2f
.ends integ
