v2i lock edge: the tuning current's step when the filters' bypass opens
* Avequad. Cells and loads as in benches/v2i.sp (bias, v2i and the ring it biases, the ring on a
* bench supply held at 0 V with ring_en low, replicas of one starved source with their drains
* held at vdd/2 by ammeters), vctrl held at vdd/2. lock is low for 2 us (the slow line's and the
* fast core's bias filters bypassed, as in the band search), then rises: the bypass switches open
* and their charge lands on the filtered lines (review TP10). The replicas' currents just before
* the edge (the mean over 1.8 to 2.0 us) and 0.2 and 1.0 us after it give the step that the ring's
* frequency takes when the loop declares lock (a starved ring's frequency follows its current).
* Figure:
*   v2ilock_step_ppm  largest |I after / I before - 1| of the NMOS and PMOS replicas at 0.2 and
*                     1.0 us after the edge, in ppm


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
* lock: a bench pulse through 100 Ohm and two kit inverters, as the logic's flop drives it
vlk lks 0 pwl(0 0 2u 0 2.0001u {vdd})
rlk lks lk1 100
xlk1 lk1 vss vss vdd vdd lk2 sky130_fd_sc_hd__inv_1
xlk2 lk2 vss vss vdd vdd lk sky130_fd_sc_hd__inv_2
cw_lk lk vss 5f
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns lk v2i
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

.options rshunt=1e12
.tran 2n 3u 0 2n
.control
run
let cur_n = -i(vamn)
let cur_p = i(vamp)
let worst = 0
foreach side n p
  let m0 = -1e30
  let m1 = -1e30
  let m2 = -1e30
  meas tran m0 avg cur_$side from=1.8u to=2.0u
  meas tran m1 find cur_$side at=2.2u
  meas tran m2 find cur_$side at=3.0u
  if m0 < -1e29 or m1 < -1e29 or m2 < -1e29
    echo "v2ilock: the $side replica's current not measured"
    quit 1
  end
  if m0 <= 0
    echo "v2ilock: the $side replica carries no current before the edge"
    quit 1
  end
  let s1 = (m1/m0 - 1)*1e6
  let s2 = (m2/m0 - 1)*1e6
  echo "v2ilock: $side replica $&m0 A before the edge, then $&s1 ppm at 0.2 us and $&s2 ppm at 1.0 us"
  if abs(s1) > worst
    let worst = abs(s1)
  end
  if abs(s2) > worst
    let worst = abs(s2)
  end
end
echo "v2ilock_step_ppm = $&worst"
.endc
.end
