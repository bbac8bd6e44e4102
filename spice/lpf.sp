* lpf: loop filter and preset

.subckt lpf vdd vss preset preset_top preset_bottom vctrl

* ---- loop filter
* Sized on the fast gain, on which the loop runs in lock: 118, 68 and 136 MHz/V at the 800 MHz lock
* point at tt, ss and ff (model bench, Kv over the step), 0.29 to 0.31 of the static gain. While
* lock is low the pump runs 3 of its 10 fingers on the whole static gain, so the crossover is the
* same in both states.
xr    vctrl vc1 vss sky130_fd_pr__res_high_po_0p69 l=12.69               $ 6.50 kOhm (tt, 526 + 471 l): Icp R = 1.62 V puts fc = Icp R Kf / (2 pi N) at 4.0 to 4.3 MHz for N = 5 to 8
xc1a0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5                   $ C1: 16 stacked pairs, 52.6 pF: zero at 0.47 MHz (fc / 8.8) for 60 deg at tt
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
xc1a6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b6 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b7 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b8 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b9 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b10 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b11 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b12 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b13 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b14 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
xc1a15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1b15 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=28.5 l=28.5
* C2 carries most of the second pole's capacitance: with the v2i's gates (0.24 to 0.29 pF) and the
* pump's switches and follower inputs on vctrl (about 0.1 pF) it puts the pole near 7 fc. Its
* bottom plate (met3) is on vss.
xc2   vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13                    $ C2: ~0.36 pF

* ---- preset selects: mid, top or bottom while preset is high (never top and bottom), none while low
xmi1  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum
xmi2  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ drives the NOR
* top: tselb = nand(preset, preset_top)
xmta1 tselb preset      tn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair 2x the inverter
xmta2 tn1   preset_top  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmta3 tselb preset      vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ drives a 64 um switch and 32 um of TG PMOS gates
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

* ---- preset of the window's ends: divider switched at both ends while preset_top or
* preset_bottom is high: 9 units U of 2.44 kOhm, taps at 2 and 7 U from vss
* Identical units keep the tap ratios free of the contact resistance.
xmst1 dtop tselb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ top switch, 4x the NMOS: its Ron matches the bottom one
xmst2 dtop bselb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xru1  dtop  dt1   vss sky130_fd_pr__res_high_po_0p69 l=3.96               $ end unit: U less the switch's ~52 Ohm, so the taps sit at 2/9 and 7/9 of vdd
xru2  dt1   vtop  vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ U = 526 + 471 l = 2.44 kOhm (tt): 22 kOhm string, 0.15 mW on
xru3  vtop  dt2   vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ vtop = 7/9 vdd = vdd - 0.4 V at 1.8 V only (a ratio of vdd)
xru4  dt2   dt3   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru5  dt3   db3   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru6  db3   db2   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru7  db2   vbot  vss sky130_fd_pr__res_high_po_0p69 l=4.07               $ vbot = 2/9 vdd = 0.4 V at 1.8 V
xru8  vbot  db1   vss sky130_fd_pr__res_high_po_0p69 l=4.07
xru9  db1   dbot  vss sky130_fd_pr__res_high_po_0p69 l=3.96               $ end unit, as xru1
xmsb1 dbot tsel vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ bottom switch, ~60 Ohm
xmsb2 dbot bsel vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- transmission gates from the selected tap to vctrl and to the C1 node
xmtn1 vtop tsel  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ~300 Ohm TG: small beside the 3.8 kOhm tap
xmtp1 vtop tselb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn2 vtop tsel  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives C1 directly, not through R
xmtp2 vtop tselb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn3 vbot bsel  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ bottom tap: same TG
xmtp3 vbot bselb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn4 vbot bsel  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp4 vbot bselb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- boost from the far rail to the window's ends
* From the far rail the tap alone settles 49 pF in about 5.6 RC. Each helper conducts only while
* C1 is more than a threshold from its rail, so it stops 0.1 to 0.3 V short of the level and the
* tap does the rest; at the level its leakage moves it by under 1.5 mV.
xmht  vdd tsel  vc1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ top from below: gate at vdd, off above vdd - Vt
xmhb  vss bselb vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bottom from above: gate at vss, off below |Vt|

* ---- preset to vmid: class-AB source followers on C1, biased from a replica of each
* A resistive divider settles C1 no faster than its power allows (R C1 is 1.5 us for 0.2 mW at
* ss), so vmid comes from a light divider and two followers drive C1. Each follower's replica has
* its source on vmid and carries Ir, so at C1 = vmid both followers carry k Ir and their currents
* cancel; away from vmid one of them turns on exponentially, then fully.
xmat  atop mselb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ switches wide beside 29 kOhm: their Ron moves vmid by under 0.3 mV
xra1  atop vmid vss sky130_fd_pr__res_high_po_0p69 l=60                     $ 28.8 kOhm (tt): vmid at vdd/2, 56 uW at 1.8 V
xra2  vmid abot vss sky130_fd_pr__res_high_po_0p69 l=60
xmab  abot msel vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* bias: about 1.5 uA from a resistor, mirrored to both replicas
xmfs  fb1 mselb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf   fb1 nb vss sky130_fd_pr__res_xhigh_po_0p35 l=100                     $ ~0.7 MOhm
xmfd  nb  nb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfo  nb  mselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: bias to vss
xmfk1 gp  nb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Ir out of the PMOS replica
xmfk3 pb  nb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfpd pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfpo pb  msel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: mirror to vdd
xmfk2 gn  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Ir into the NMOS replica
* replicas and followers, k = 5; lvt for headroom (gn is vmid + Vgs, gp vmid - Vsg)
xmfrn gn  gn  vmid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmffn vdd gn  vc1  vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ pull-up
xmfrp gp  gp  vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmffp vss gp  vc1  vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ pull-down
xmfgn gn  mselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: followers' gates to the rails
xmfgp gp  msel  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwpb    presetb vss 2f
cwtselb tselb   vss 3f
cwtsel  tsel    vss 2.5f
cwbselb bselb   vss 3f
cwbsel  bsel    vss 2.5f
cwmsel  msel    vss 3f
cwmselb mselb   vss 3f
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
cwvbot  vbot    vss 2f
cwatop  atop    vss 1f
cwabot  abot    vss 1f
cwvmid  vmid    vss 2f
cwfb1   fb1     vss 1f
cwnb    nb      vss 2.5f
cwpbm   pb      vss 2f
cwgn    gn      vss 2f
cwgp    gp      vss 2f
cwvc1   vc1     vss 6f
.ends lpf
