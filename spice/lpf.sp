* lpf: passive second-order loop filter (R, C1, C2) on vctrl, with the preset to vmid = vdd/2.
*
* Loop filter (charge-pump PLL, type 2, third order):
*   vctrl --+-- C2 -- vss
*           +-- R -- vc1 -- C1 -- vss
* Open-loop gain above the zero, where Z ~ R:  |L(jw)| = Icp * R * Kv / (N * w)   (Kv in Hz/V)
* Crossover wc = 2 pi fc:   Icp * R = N * wc / Kv
*   fc = 4 MHz, N = 8, Kv = 250 MHz/V (800 MHz band):  Icp*R = 8 * 2pi*4e6 / 250e6 = 0.804 V
*   Icp = 100 uA  ->  R = 8.04 kOhm
* Zero near fc/5:   wz = 1 / (R C1) = wc/5   ->  C1 = 5 / (R wc) = 24.7 pF
* Pole near 8 fc:   wp ~ 1 / (R C2) = 8 wc   ->  C2 = 1 / (8 R wc) = 0.62 pF
* (phase margin ~ 65 deg at tt with the reference sampling delay, architecture section 4.)
* To rescale for a measured Kv: R ∝ N*fc/(Icp*Kv); C1 ∝ 1/(R fc); C2 ∝ 1/(R fc).
*
* Kit devices: R = res_high_po_0p69 (l = 15.9 um -> 8.0 kOhm at tt, contacts included);
* C1 = 10 stacked pairs of cap_mim_m3_1 and cap_mim_m3_2 in the same 25 x 25 um footprint
* (2 x 1.26 pF a pair, ~6.3e3 um2 for 25 pF); C2 = one stacked pair of 12.4 x 12.4 um.
*
* Preset (design review D2): a divider of two equal res_high_po_0p69 (11 kOhm each at tt,
* Thevenin 5.5 kOhm) from vdd to vss, switched off at BOTH ends while preset is low (no current, leakage
* only), and two transmission gates from its midpoint vmid, one to vctrl and one to the C1 node vc1,
* so C1 is charged directly (tau ~ (5.5k + TG) * C1 ~ 0.15 us; 0.9 V -> 5 mV in 5.2 tau ~ 0.8 us) instead of through R.
* Power while on: vdd^2 / 22 kOhm = 0.15 mW (tt), ~0.19 mW (ff, res low). The PMOS top switch is 4x the NMOS bottom
* switch so that their on-resistances (~60 Ohm) match and vmid stays within ~1 mV of vdd/2.
* Wire loads: cw* = 1 fF + 0.5 fF a fan-out (local nets, schematic estimate).
* Ports: vdd vss preset vctrl

.subckt lpf vdd vss preset vctrl

* ---- loop filter
xr    vctrl vc1 vss sky130_fd_pr__res_high_po_0p69 l=15.9                $ R = Icp*R / Icp = 0.8 V / 100 uA
xc1a0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25                       $ C1: 10 stacked pairs, 25 pF total
xc1b0 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b1 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b2 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b3 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b4 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b5 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b6 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b7 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b8 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc1a9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b9 vc1 vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc2a  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4                 $ C2: one stacked pair, 0.62 pF (pole near 8 fc)
xc2b  vctrl vss sky130_fd_pr__cap_mim_m3_2 w=12.4 l=12.4

* ---- preset control: local inverter for the PMOS gates
xmi1  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum
xmi2  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ drives 4 PMOS gates (~70 um)

* ---- divider, switched at both ends
xmst  dtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ top switch, 4x the NMOS: its Ron matches the bottom one
xrt   dtop vmid vss sky130_fd_pr__res_high_po_0p69 l=22.2                $ 11 kOhm (tt): Thevenin 5.5 kOhm
xrb   vmid dbot vss sky130_fd_pr__res_high_po_0p69 l=22.2                $ equal to the top half
xmsb  dbot preset vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ bottom switch, ~60 Ohm

* ---- transmission gates from vmid to vctrl and to the C1 node
xmtn1 vmid preset  vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ~300 Ohm TG: small beside 5.5 kOhm
xmtp1 vmid presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn2 vmid preset  vc1   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives C1 directly (tau 0.12 us)
xmtp2 vmid presetb vc1   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwpb   presetb vss 3f
cwdtop dtop    vss 1.5f
cwdbot dbot    vss 1.5f
cwvmid vmid    vss 2.5f
cwvc1  vc1     vss 2f
.ends lpf
