ring bench: the 16 bands over the control window, tuning gain and range
* Avequad. Cells: bias, v2i, ring, with the taps' real next stages as in spice/avequad.sp:
* outbuf (into 50 fF) and gilbert on o0 and o90, div on o45 (N = 8 loaded), div_dummy on o135,
* integ on the gilbert outputs with quad_en low (it then sources its centre current into itr12
* and itr34, which the frequency plan counts). Nets between blocks carry their 5 fF estimates.
* No loop: vctrl is a bench source.
* For each code 0...15 and each vctrl in 0.4, 0.5, vdd/2, vdd - 0.5, vdd - 0.4 V: ring_en low for
* 0.5 ns (start kick), then the differential o0 crossings 3 to 7 after 1.5 ns give the frequency
* (50 time steps a cycle or more). Each point is one line "code vctrl_v f_hz" in ring_pts.txt;
* benches/ring_post.py turns the table into the figures (f_low_mhz, f_high_mhz, overlap_pct,
* Kv per band, vctrl and Kv at the 800 and 500 MHz points). A point that does not oscillate
* fails its measure, and the run with it.

.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 pwl(0 0 0.5n 0 0.55n {vdd})
vquad_en quad_en 0 0
vvctrl vctrl 0 {vdd/2}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
* N = 8: ld = 7
vld0 ld0 0 {vdd}
vld1 ld1 0 {vdd}
vld2 ld2 0 {vdd}

* ---- the blocks, wired as in spice/avequad.sp (no pfd, cp, lpf) ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 v2i
xring vdd vss ring_en vbp12 vbn12 vbp34 vbn34 b0 b1 b2 b3
+ o0p o0n o45p o45n o90p o90n o135p o135n ring
xdiv vdd vss bias_en ib_div o45p o45n ld0 ld1 ld2 fb div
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
cw_fb fb vss 5f
cw_vctrl vctrl vss 5f
cw_gp gp vss 5f
cw_gn gn vss 5f

.options method=trap
.control
* loop vectors live in the const plot (defined before any analysis); each tran is destroyed
let vc_pts = vector(5)
let vc_pts[0] = 0.4
let vc_pts[1] = 0.5
let vc_pts[2] = vddc/2
let vc_pts[3] = vddc - 0.5
let vc_pts[4] = vddc - 0.4
echo "code vctrl_v f_hz" > ring_pts.txt
let cc = 0
while cc < 16
  let bv0 = vddc*(cc - 2*floor(cc/2))
  let bv1 = vddc*(floor(cc/2) - 2*floor(cc/4))
  let bv2 = vddc*(floor(cc/4) - 2*floor(cc/8))
  let bv3 = vddc*floor(cc/8)
  alter vb0 dc = $&bv0
  alter vb1 dc = $&bv1
  alter vb2 dc = $&bv2
  alter vb3 dc = $&bv3
  * time step: about 1/50 of the slowest period expected for this code at ss
  let tstep = 20e-12*(1 + cc/6)
  let tstop = 1.5e-9 + 9*50*tstep
  let k = 0
  while k < 5
    let vc = vc_pts[k]
    alter vvctrl dc = $&vc
    save v(o0p) v(o0n) v(vctrl)
    tran $&tstep $&tstop 0 $&tstep
    meas tran ring_t3 when v(o0p)=v(o0n) rise=3 td=1.5n
    meas tran ring_t7 when v(o0p)=v(o0n) rise=7 td=1.5n
    meas tran ring_vc find v(vctrl) at=1n
    let fr = 4/(ring_t7 - ring_t3)
    echo "$&cc $&ring_vc $&fr" >> ring_pts.txt
    destroy all
    let k = k + 1
  end
  let cc = cc + 1
end
.endc
.end
