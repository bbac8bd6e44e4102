drift bench: band held while temperature and supply drift (issue case)
* Avequad. Cells and loads as in benches/ring.sp. At the run's process corner, two extremes:
* X0 = -40 C, 1.89 V and X1 = 125 C, 1.71 V (temperature by option temp, supply by alter).
* 1. At each extreme, all 16 codes are timed at vctrl = vdd/2 in one transient (slots as in the
*    ring bench).
* 2. For each target (800 and 500 MHz) and each extreme, the slowest code reaching the target at vdd/2
*    is chosen there and held; at the other extreme both targets' codes are timed at vctrl =
*    0.4 V and then at vdd - 0.4 V, in one transient.
* Each transient starts as in benches/ring.sp: the operating point with the taps held at the
* kicked state, ring_en released at 0.5 ns, the first slot 15 ns later, 15 ns of settling after a
* vctrl step, 14 ps time step as in the ring bench's codes 0-7 (50 a cycle up to 1.43 GHz; a
* faster slot stops the run). Phase 1 times codes 0-7 among all 16 and phase 2 the 800 MHz bands, so no
* transient can take the 22 ps of the ring bench's slow half. The points carry the ring bench's
* unsettled tail and phase-dependent half period (up to 1 % on a single point).
* Lines "ext code vctrl_v f_hz" go to drift_pts.txt (ext 0 = X0, 1 = X1) and "lock ext target
* code" lines record the choices; benches/drift_post.py finds the vctrl each held code needs at
* the other extreme (piecewise linear through its three points) and prints drift_margin_v, the
* smallest distance of that vctrl from the nearer window end (negative when outside). A slot
* whose crossings fail to measure or fall outside it stops the run (exit 1).
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 pwl(0 0 0.5n 0 0.55n {vdd})
vquad_en quad_en 0 0
vvctrl vctrl 0 pwl(0 {vdd/2} 1 {vdd/2})
* band bits through kit buffers, as the controller drives them
vb0 b0s 0 pwl(0 0 1 0)
vb1 b1s 0 pwl(0 0 1 0)
vb2 b2s 0 pwl(0 0 1 0)
vb3 b3s 0 pwl(0 0 1 0)
xbb0 b0s vss vss vdd vdd b0 sky130_fd_sc_hd__buf_1
xbb1 b1s vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xbb2 b2s vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xbb3 b3s vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1

* ---- the blocks, wired as in spice/avequad.sp (no pfd, cp, lpf) ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
* v2i's lock input low bypasses the slow line's filter: a static bench's vctrl steps reach the
* slow line within a few ns
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns vss v2i
xring vdd vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3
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

* hold the taps' p sides low (the kicked state) through the operating point: this cuts the
* ring's loop, so gmin and source stepping do not meet its other DC solutions, and 0 V holds at
* both extremes' supplies (doc/notes/ring-bench-operating-point.md)
.ic v(o0p)=0 v(o45p)=0 v(o90p)=0 v(o135p)=0
* rshunt: 1 Tohm from every node to ground, so the off band units' floating bottom plates
* have a DC path (the operating point otherwise fails to converge at some vctrl)
.options method=trap rshunt=1e12 klu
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
* slots of one transient: code, vctrl, start, length
let scode = vector(16)
let svc = vector(16)
let ts = vector(16)
let tw = vector(16)
let tstart = 15.5e-9
let tgap = 15e-9
let tmaxv = 14e-12
let edge = 50e-12
echo "ext code vctrl_v f_hz" > drift_pts.txt

* 1. all codes at vdd/2, then 2. the held codes at the other extreme's window ends
let phase = 1
while phase < 3
  let ke = 0
  while ke < 2

    * set the extreme and the slots
    if phase = 1
      let kx = ke
      let nk = 16
      let k = 0
      while k < 16
        let scode[k] = k
        let svc[k] = xv[kx]/2
        let tw[k] = 2.6*1.5e-9*(1 + 0.12*(8*floor(k/8) + 7))*0.85
        let k = k + 1
      end
    else
      let kx = 1 - ke
      let nk = 4
      let k = 0
      while k < 4
        let scode[k] = pick[2*ke + k - 2*floor(k/2)]
        let svc[k] = 0.4 + floor(k/2)*(xv[kx] - 0.8)
        let tw[k] = 2.6*1.5e-9*(1 + 0.12*scode[k])
        let k = k + 1
      end
    end
    let tc = xt[kx]
    let vs = xv[kx]
    option temp = $&tc
    alter vdd dc = $&vs
    alter vbias_en dc = $&vs
    alter @vring_en[pwl] = [ 0 0 0.5e-9 0 0.55e-9 $&vs ]

    * build the band bits and vctrl: bits switch at a slot's start, or at the vctrl step
    let c = scode[0]
    let v = svc[0]
    let n0 = vs*(c - 2*floor(c/2))
    let n1 = vs*(floor(c/2) - 2*floor(c/4))
    let n2 = vs*(floor(c/4) - 2*floor(c/8))
    let n3 = vs*floor(c/8)
    set pc = ( 0 $&v )
    set p0 = ( 0 $&n0 )
    set p1 = ( 0 $&n1 )
    set p2 = ( 0 $&n2 )
    set p3 = ( 0 $&n3 )
    let t = tstart
    let k = 0
    while k < nk
      if k > 0
        let tb = t
        let te = t + edge
        if svc[k] <> svc[k - 1]
          let vp = svc[k - 1]
          let vn = svc[k]
          set pc = ( $pc $&tb $&vp $&te $&vn )
          let t = t + tgap
        end
        let o0 = n0
        let o1 = n1
        let o2 = n2
        let o3 = n3
        let c = scode[k]
        let n0 = vs*(c - 2*floor(c/2))
        let n1 = vs*(floor(c/2) - 2*floor(c/4))
        let n2 = vs*(floor(c/4) - 2*floor(c/8))
        let n3 = vs*floor(c/8)
        set p0 = ( $p0 $&tb $&o0 $&te $&n0 )
        set p1 = ( $p1 $&tb $&o1 $&te $&n1 )
        set p2 = ( $p2 $&tb $&o2 $&te $&n2 )
        set p3 = ( $p3 $&tb $&o3 $&te $&n3 )
      end
      let ts[k] = t
      let t = t + tw[k]
      let k = k + 1
    end
    alter @vvctrl[pwl] = [ $pc ]
    alter @vb0[pwl] = [ $p0 ]
    alter @vb1[pwl] = [ $p1 ]
    alter @vb2[pwl] = [ $p2 ]
    alter @vb3[pwl] = [ $p3 ]

    * run the slots in one transient
    let tstop = t
    save v(o0p) v(o0n) v(vctrl)
    tran $&tmaxv $&tstop 0 $&tmaxv

    * time every slot: vctrl, then two differential o0 crossings after 0.6 slot (about two periods: band-switch-settling.md)
    let k = 0
    while k < nk
      let code = scode[k]
      let tm = ts[k] + 0.6*tw[k]
      let tend = ts[k] + tw[k]

      * preset every result: a failed meas keeps the value it had
      let drift_vc = -1
      let drift_ta = -1
      let drift_tb = -1
      meas tran drift_vc find v(vctrl) at=$&tm
      meas tran drift_ta when v(o0p)=v(o0n) cross=1 td=$&tm
      meas tran drift_tb when v(o0p)=v(o0n) cross=2 td=$&tm
      if drift_vc < 0 or drift_ta < tm or drift_tb <= drift_ta or drift_tb > tend
        echo "drift: code $&code at extreme $&kx has no vctrl or no two crossings inside its slot"
        quit 1
      end

      let fr = 0.5/(drift_tb - drift_ta)
      if fr*tmaxv*50 > 1
        echo "drift: code $&code at $&fr Hz gets fewer than 50 time steps a cycle"
        quit 1
      end
      if phase = 1
        let fmid[16*kx + code] = fr
      end
      echo "$&kx $&code $&drift_vc $&fr" >> drift_pts.txt
      let k = k + 1
    end
    destroy all

    * choose the slowest code reaching each target at vdd/2 (code 0 if none does)
    if phase = 1
      let it = 0
      while it < 2
        let best = 0
        let cc = 1
        while cc < 16
          if fmid[16*ke + cc] >= tgt[it]
            let best = cc
          end
          let cc = cc + 1
        end
        let pick[2*ke + it] = best
        let tmhz = tgt[it]/1e6
        echo "lock $&ke $&tmhz $&best" >> drift_pts.txt
        let it = it + 1
      end
    end
    let ke = ke + 1
  end
  let phase = phase + 1
end
.endc
.end
