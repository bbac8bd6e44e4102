v2i bench: tuning current against vctrl over the window, at three temperatures (review D5)
* Avequad. Cells: bias, v2i, and the ring it biases, wired and loaded as in benches/ring.sp
* (integ with quad_en low sources its centre current into itr12 / itr34). DC only: the ring sits
* on a bench supply (vddr) held at 0 V with ring_en low. v2i sees only the gates of the ring's
* starved sources, so the ring need not run, and a powered ring's operating point fails gmin and
* source stepping at some points (doc/notes/ring-bench-operating-point.md).
* The tuning current is read as the ring sees it: replicas of one ring starved source, NMOS
* 8/0.3 um on vbn12 with 16/0.3 on vbns and PMOS 16/0.3 on vbp12 with 32/0.3 on vbps, their drains held
* at vdd/2 by bench sources that serve as ammeters. vctrl is swept 0.3 ... vdd - 0.3 V at 27,
* -40 and 125 C (each corner's own temperature among them) at the corner's supply. The slope of
* each replica's current over the first and the last 40 mV of the window (0.4 ... 0.44 V and
* vdd - 0.44 ... vdd - 0.4 V) is printed per temperature; the smallest of all is
* v2i_slope_min_ua_per_v (> 0: monotonic at both ends). The NMOS replica's current at vdd/2 and
* 27 C is printed as itune_mid_ua.
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbias_en bias_en 0 {vdd}
* ring off: supply at 0 V
vddr vddr 0 0
vring_en ring_en 0 0
vquad_en quad_en 0 0
vvctrl vctrl 0 {vdd/2}
* band bits through kit buffers, as the controller drives them
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
xbb0 b0s vss vss vdd vdd b0 sky130_fd_sc_hd__buf_1
xbb1 b1s vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xbb2 b2s vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xbb3 b3s vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1

* ---- the blocks, wired as in spice/avequad.sp (no pfd, cp, lpf) ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
* v2i's lock input low bypasses the slow line's filter: a static bench's vctrl steps reach the
* slow line within a few ns
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns vss v2i
xring vddr vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3
+ o0p o0n o45p o45n o90p o90n o135p o135n ring
* o45: the divider's input pair, which div_dummy is exactly (its counter does not load the tap)
xdum45 vdd vss bias_en ib_div o45p o45n div_dummy
* div's receiving diode on ib_div (2/1 um, as in spice/div.sp): both div_dummy copies tap it
xdivd ib_div ib_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum vdd vss bias_en ib_div o135p o135n div_dummy
xgil vdd vss bias_en ib_gil o0p o0n o90p o90n gp gn gilbert
xint vdd vss quad_en ib_int gp gn itr12 itr34 integ
xobi vdd vss o0p o0n clk_i outbuf
xobq vdd vss o90p o90n clk_q outbuf
cload_i clk_i 0 50f
cload_q clk_q 0 50f
* ib_cp has no pump here: a PMOS diode stands for cp's receiving end
xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- estimated wire loads of the nets between blocks (5 fF each), as in the top netlist ----
cw_ibcp ib_cp vss 5f
cw_ibv2i ib_v2i vss 5f
cw_ibdiv ib_div vss 5f
cw_ibgil ib_gil vss 5f
cw_ibint ib_int vss 5f
cw_vbp12 vbp12 vss 5f
cw_vbn12 vbn12 vss 5f
cw_vbp34 vbp34 vss 5f
cw_vbn34 vbn34 vss 5f
cw_vbps vbps vss 5f
cw_vbns vbns vss 5f
cw_itr12 itr12 vss 5f
cw_itr34 itr34 vss 5f
cw_o0p o0p vss 5f
cw_o0n o0n vss 5f
cw_o45p o45p vss 5f
cw_o45n o45n vss 5f
cw_o90p o90p vss 5f
cw_o90n o90n vss 5f
cw_o135p o135p vss 5f
cw_o135n o135n vss 5f
cw_vctrl vctrl vss 5f
cw_gp gp vss 5f
cw_gn gn vss 5f

* replicas of a ring starved source, its fast and slow devices together (ammeters at vdd/2)
xrepnf dn vbn12 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepns dn vbns vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
vamn dn 0 {vdd/2}
xreppf dp vbp12 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrepps dp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
vamp dp 0 {vdd/2}

* rshunt: 1 Tohm from every node to ground, so the off band units' floating bottom plates
* have a DC path (the operating point otherwise fails to converge)
.options rshunt=1e12
.control
let vtop = vddc - 0.3
let vlo = 0.4
let vhi = vddc - 0.4
let vlo2 = 0.44
let vhi2 = vddc - 0.44
let vmid = vddc/2
let slopes = vector(12)
let imid = vector(2)
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let kt = 0
while kt < 3
  let tc = temps[kt]
  option temp = $&tc
  dc vvctrl 0.3 $&vtop 0.01
  let itn = -i(vamn)*1e6
  let itp = i(vamp)*1e6

  * preset every result: a failed meas keeps the value it had
  let v2i_n0 = -1e30
  let v2i_n1 = -1e30
  let v2i_n2 = -1e30
  let v2i_n3 = -1e30
  let v2i_p0 = -1e30
  let v2i_p1 = -1e30
  let v2i_p2 = -1e30
  let v2i_p3 = -1e30
  let v2i_imid = -1e30

  * currents at the window ends and 40 mV inside them, and at vdd/2
  meas dc v2i_n0 find itn at=$&vlo
  meas dc v2i_n1 find itn at=$&vlo2
  meas dc v2i_n2 find itn at=$&vhi2
  meas dc v2i_n3 find itn at=$&vhi
  meas dc v2i_p0 find itp at=$&vlo
  meas dc v2i_p1 find itp at=$&vlo2
  meas dc v2i_p2 find itp at=$&vhi2
  meas dc v2i_p3 find itp at=$&vhi
  meas dc v2i_imid find itn at=$&vmid
  if v2i_n0 < -1e29 or v2i_n1 < -1e29 or v2i_n2 < -1e29 or v2i_n3 < -1e29
    echo "v2i: NMOS replica current not measured at $&tc C"
    quit 1
  end
  if v2i_p0 < -1e29 or v2i_p1 < -1e29 or v2i_p2 < -1e29 or v2i_p3 < -1e29 or v2i_imid < -1e29
    echo "v2i: PMOS replica or mid current not measured at $&tc C"
    quit 1
  end

  * slopes over the first and the last 40 mV of the window
  let v2i_sn_lo = (v2i_n1 - v2i_n0)/0.04
  let v2i_sn_hi = (v2i_n3 - v2i_n2)/0.04
  let v2i_sp_lo = (v2i_p1 - v2i_p0)/0.04
  let v2i_sp_hi = (v2i_p3 - v2i_p2)/0.04
  let slopes[4*kt] = v2i_sn_lo
  let slopes[4*kt+1] = v2i_sn_hi
  let slopes[4*kt+2] = v2i_sp_lo
  let slopes[4*kt+3] = v2i_sp_hi
  if kt = 0
    let imid[0] = v2i_imid
  end
  echo "v2i at $&tc C: slope at 0.4 V / vdd - 0.4 V (uA/V): NMOS replica $&v2i_sn_lo / $&v2i_sn_hi, PMOS replica $&v2i_sp_lo / $&v2i_sp_hi"
  destroy all
  let kt = kt + 1
end
let v2i_slope_min_ua_per_v = vecmin(slopes)
let itune_mid_ua = imid[0]
echo "v2i_slope_min_ua_per_v = $&v2i_slope_min_ua_per_v"
echo "itune_mid_ua = $&itune_mid_ua"
.endc
.end
