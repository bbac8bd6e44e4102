drift bench: band held while temperature and supply drift (issue case)
* Avequad. Cells and loads as in benches/ring.sp. At the run's process corner, two extremes:
* X0 = -40 C, 1.89 V and X1 = 125 C, 1.71 V (temperature by option temp, supply by alter).
* 1. At each extreme, all 16 codes are timed at vctrl = vdd/2 (two transients, codes 0-7 and
*    8-15, as in the ring bench).
* 2. For each target (800 and 500 MHz) and each extreme, the code nearest the target at vdd/2
*    is chosen there and held; at the other extreme that code is timed at vctrl = 0.4 V and
*    vdd - 0.4 V (both targets' codes in one transient a level).
* Lines "ext code vctrl_v f_hz" go to drift_pts.txt (ext 0 = X0, 1 = X1) and "lock ext target
* code" lines record the choices; benches/drift_post.py finds the vctrl each held code needs at
* the other extreme (piecewise linear through its three points) and prints drift_margin_v, the
* smallest distance of that vctrl from the nearer window end (negative when outside).
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 pwl(0 0 0.5n 0 0.55n {vdd})
vquad_en quad_en 0 0
vvctrl vctrl 0 {vdd/2}
* band bits through kit buffers, as the controller drives them
vb0 b0s 0 pulse(0 0 1 50p 50p 1 2)
vb1 b1s 0 pulse(0 0 1 50p 50p 1 2)
vb2 b2s 0 pulse(0 0 1 50p 50p 1 2)
vb3 b3s 0 pulse(0 0 1 50p 50p 1 2)
xbb0 b0s vss vss vdd vdd b0 sky130_fd_sc_hd__buf_1
xbb1 b1s vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xbb2 b2s vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xbb3 b3s vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1

* ---- the blocks, wired as in spice/avequad.sp (no pfd, cp, lpf) ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 v2i
xring vdd vss ring_en vbp12 vbn12 vbp34 vbn34 b0 b1 b2 b3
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

* start the DC solution from the kicked state (o0p low, o0n high and the taps that follow), so
* the operating point converges without stepping through the ring's other DC solutions
.nodeset v(o0p)=0 v(o0n)={vdd} v(o45p)=0 v(o45n)={vdd} v(o90p)=0 v(o90n)={vdd} v(o135p)=0 v(o135n)={vdd}
* rshunt: 1 Tohm from every node to ground, so the off band units' floating bottom plates
* have a DC path (the operating point otherwise fails to converge at some vctrl)
.options method=trap rshunt=1e12
.control
let xt = vector(2)
let xv = vector(2)
let xt[0] = -40
let xv[0] = 1.89
let xt[1] = 125
let xv[1] = 1.71
let tgt = vector(2)
let tgt[0] = 800e6
let tgt[1] = 500e6
* fmid[16*ext + code]: frequency at vdd/2; pick[2*ext + it]: code chosen at ext for target it
let fmid = vector(32)
let pick = vector(4)
let tstart = 1.5e-9
let edge = 50e-12
echo "ext code vctrl_v f_hz" > drift_pts.txt
* ---------------- 1. all codes at vdd/2, each extreme ----------------
let ke = 0
while ke < 2
  let tc = xt[ke]
  let vs = xv[ke]
  option temp = $&tc
  alter vdd dc = $&vs
  alter vbias_en dc = $&vs
  let vc = vs/2
  alter vvctrl dc = $&vc
  alter @vring_en[pwl] = [ 0 0 0.5e-9 0 0.55e-9 $&vs ]
  let grp = 0
  while grp < 2
    let slot = 1.8*1.35e-9*(1 + 0.12*(8*grp + 7))*0.85
    let tmaxv = 20e-12 + grp*15e-12
    let pw1 = slot
    let pe1 = 2*slot
    let pw2 = 2*slot
    let pe2 = 4*slot
    let pw4 = 4*slot
    let pe4 = 8*slot
    let td1 = tstart + slot
    let td2 = tstart + 2*slot
    let td4 = tstart + 4*slot
    let b3v = grp*vs
    alter @vb0[pulse] = [ 0 $&vs $&td1 $&edge $&edge $&pw1 $&pe1 ]
    alter @vb1[pulse] = [ 0 $&vs $&td2 $&edge $&edge $&pw2 $&pe2 ]
    alter @vb2[pulse] = [ 0 $&vs $&td4 $&edge $&edge $&pw4 $&pe4 ]
    alter @vb3[pulse] = [ $&b3v $&b3v 1 $&edge $&edge 1 2 ]
    let tstop = tstart + 8*slot
    save v(o0p) v(o0n) v(vctrl)
    tran $&tmaxv $&tstop 0 $&tmaxv
    meas tran drift_vc find v(vctrl) at=1n
    let js = 0
    while js < 8
      let tm = tstart + (js + 0.35)*slot
      meas tran drift_ta when v(o0p)=v(o0n) cross=1 td=$&tm
      meas tran drift_tb when v(o0p)=v(o0n) cross=2 td=$&tm
      let code = 8*grp + js
      let fmid[16*ke + code] = 0.5/(drift_tb - drift_ta)
      let fr = fmid[16*ke + code]
      echo "$&ke $&code $&drift_vc $&fr" >> drift_pts.txt
      let js = js + 1
    end
    destroy all
    let grp = grp + 1
  end
  * the code nearest each target at vdd/2
  let it = 0
  while it < 2
    let best = 0
    let cc = 1
    while cc < 16
      if abs(fmid[16*ke + cc] - tgt[it]) < abs(fmid[16*ke + best] - tgt[it])
        let best = cc
      end
      let cc = cc + 1
    end
    let pick[2*ke + it] = best
    let tmhz = tgt[it]/1e6
    echo "lock $&ke $&tmhz $&best" >> drift_pts.txt
    let it = it + 1
  end
  let ke = ke + 1
end
* ---------------- 2. held codes at the window ends of the other extreme ----------------
let ke = 0
while ke < 2
  let ko = 1 - ke
  let tc = xt[ko]
  let vs = xv[ko]
  option temp = $&tc
  alter vdd dc = $&vs
  alter vbias_en dc = $&vs
  alter @vring_en[pwl] = [ 0 0 0.5e-9 0 0.55e-9 $&vs ]
  * slot 0 holds the 800 MHz code, slot 1 the 500 MHz code chosen at the first extreme
  let ca = pick[2*ke]
  let cb = pick[2*ke + 1]
  let slot0 = 1.8*1.35e-9*(1 + 0.12*ca)
  let slot1 = 1.8*1.35e-9*(1 + 0.12*cb)
  let tsw = tstart + slot0
  let ba0 = vs*(ca - 2*floor(ca/2))
  let ba1 = vs*(floor(ca/2) - 2*floor(ca/4))
  let ba2 = vs*(floor(ca/4) - 2*floor(ca/8))
  let ba3 = vs*floor(ca/8)
  let bb0 = vs*(cb - 2*floor(cb/2))
  let bb1 = vs*(floor(cb/2) - 2*floor(cb/4))
  let bb2 = vs*(floor(cb/4) - 2*floor(cb/8))
  let bb3 = vs*floor(cb/8)
  alter @vb0[pulse] = [ $&ba0 $&bb0 $&tsw $&edge $&edge 1 2 ]
  alter @vb1[pulse] = [ $&ba1 $&bb1 $&tsw $&edge $&edge 1 2 ]
  alter @vb2[pulse] = [ $&ba2 $&bb2 $&tsw $&edge $&edge 1 2 ]
  alter @vb3[pulse] = [ $&ba3 $&bb3 $&tsw $&edge $&edge 1 2 ]
  let kl = 0
  while kl < 2
    let vc = 0.4 + kl*(vs - 0.8)
    alter vvctrl dc = $&vc
    let tstop = tsw + slot1
    save v(o0p) v(o0n) v(vctrl)
    tran 20e-12 $&tstop 0 20e-12
    meas tran drift_vc find v(vctrl) at=1n
    let tm = tstart + 0.35*slot0
    meas tran drift_ta when v(o0p)=v(o0n) cross=1 td=$&tm
    meas tran drift_tb when v(o0p)=v(o0n) cross=2 td=$&tm
    let fr = 0.5/(drift_tb - drift_ta)
    echo "$&ko $&ca $&drift_vc $&fr" >> drift_pts.txt
    let tm = tsw + 0.35*slot1
    meas tran drift_ta when v(o0p)=v(o0n) cross=1 td=$&tm
    meas tran drift_tb when v(o0p)=v(o0n) cross=2 td=$&tm
    let fr = 0.5/(drift_tb - drift_ta)
    echo "$&ko $&cb $&drift_vc $&fr" >> drift_pts.txt
    destroy all
    let kl = kl + 1
  end
  let ke = ke + 1
end
.endc
.end
