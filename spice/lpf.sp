* lpf: loop filter and preset

.subckt lpf vdd vss preset preset_top preset_bottom vctrl

* ---- loop filter
* Sized on the fast gain, on which the loop runs in lock: 118, 68 and 136 MHz/V at the 800 MHz lock
* point at tt, ss and ff (model bench, Kv over the step), 0.29 to 0.31 of the static gain. While
* lock is low the pump runs 3 of its 10 fingers on the whole static gain, so the crossover is the
* same in both states. vctrl carries 0.24 to 0.29 pF of v2i gates and about 0.05 pF of switches,
* which with R already put the second pole near 8 fc, so C2 has no capacitor of its own.
xr    vctrl vc1 vss sky130_fd_pr__res_high_po_0p69 l=35.60               $ 17.3 kOhm (tt, 526 + 471 l): Icp R = 1.73 V puts fc = Icp R Kf / (2 pi N) at 3.8 to 4.2 MHz for N = 5 to 8
xc1a0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5                   $ C1: 6 stacked pairs, 19.7 pF: zero at 0.47 MHz (fc / 8.5) for 60 deg at tt
xc1b0 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b1 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b2 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b3 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b4 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b5 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5

* ---- preset selects: mid, top or bottom while preset is high (never top and bottom), none while low
xmi1  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum
xmi2  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ drives the 64 um top switch and the NOR
* top: tselb = nand(preset, preset_top)
xmta1 tselb preset      tn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair 2x the inverter
xmta2 tn1   preset_top  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmta3 tselb preset      vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ drives 32 um of TG PMOS gates
xmta4 tselb preset_top  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmti1 tsel  tselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drives 16 um of TG NMOS gates
xmti2 tsel  tselb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bottom: bselb = nand(preset, preset_bottom)
xmba1 bselb preset        bn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the top select
xmba2 bn1   preset_bottom vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmba3 bselb preset        vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmba4 bselb preset_bottom vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmbi1 bsel  bselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbi2 bsel  bselb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* mid: msel = nor(presetb, preset_top, preset_bottom)
xmma1 msel presetb       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmma2 msel preset_top    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmma3 msel preset_bottom vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmma4 mp1  presetb       vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series: 2x width
xmma5 mp2  preset_top    mp1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmma6 msel preset_bottom mp2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmmi1 mselb msel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmi2 mselb msel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ---- divider, switched at both ends: 9 units U of 2.44 kOhm, taps at 2, 4.5 and 7 U from vss
* Identical units keep the tap ratios free of the contact resistance; a parallel pair is the half unit.
xmst  dtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ top switch, 4x the NMOS: its Ron matches the bottom one
xru1  dtop  dt1   vss sky130_fd_pr__res_high_po_0p69 l=3.96               $ end unit: U less the switch's ~52 Ohm, so the taps sit at 2/9, 1/2, 7/9 of vdd
xru2  dt1   vtop  vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ U = 526 + 471 l = 2.44 kOhm (tt): 22 kOhm string, 0.15 mW on
xru3  vtop  dt2   vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ vtop = 7/9 vdd = vdd - 0.4 V at 1.8 V only (a ratio of vdd)
xru4  dt2   dt3   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru5a dt3   vmid  vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ half unit: two units in parallel
xru5b dt3   vmid  vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru6a vmid  db3   vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ half unit
xru6b vmid  db3   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru7  db3   db2   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru8  db2   vbot  vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ vbot = 2/9 vdd = 0.4 V at 1.8 V
xru9  vbot  db1   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru10 db1   dbot  vss sky130_fd_pr__res_high_po_0p69 l=3.96               $ end unit, as xru1
xmsb  dbot preset vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ bottom switch, ~60 Ohm

* ---- transmission gates from the selected tap to vctrl and to the C1 node
xmtn1 vmid msel  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ~300 Ohm TG: small beside the 5.5 kOhm tap
xmtp1 vmid mselb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn2 vmid msel  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives C1 directly, not through R
xmtp2 vmid mselb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn3 vtop tsel  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ top tap (3.8 kOhm): same TG
xmtp3 vtop tselb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn4 vtop tsel  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp4 vtop tselb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn5 vbot bsel  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ bottom tap (3.8 kOhm): same TG
xmtp5 vbot bselb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn6 vbot bsel  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp6 vbot bselb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwpb    presetb vss 2f
cwtselb tselb   vss 2.5f
cwtsel  tsel    vss 2f
cwbselb bselb   vss 2.5f
cwbsel  bsel    vss 2f
cwmsel  msel    vss 3f
cwmselb mselb   vss 2f
cwtn1   tn1     vss 1f
cwbn1   bn1     vss 1f
cwmp1   mp1     vss 1f
cwmp2   mp2     vss 1f
cwdtop  dtop    vss 1.5f
cwdbot  dbot    vss 1.5f
cwdt1   dt1     vss 1f
cwdt2   dt2     vss 1f
cwdt3   dt3     vss 1f
cwdb1   db1     vss 1f
cwdb2   db2     vss 1f
cwdb3   db3     vss 1f
cwvtop  vtop    vss 2f
cwvmid  vmid    vss 2f
cwvbot  vbot    vss 2f
cwvc1   vc1     vss 4f
.ends lpf
