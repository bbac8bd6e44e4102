ring bench: the 16 bands over the control window, tuning gain and range
* Avequad. Cells: bias, v2i, ring, with the taps' real next stages as in spice/avequad.sp:
* outbuf (into 50 fF) and gilbert on o0 and o90, div_dummy on o45 (the divider's input pair:
* the tap sees nothing of its counter) and on o135,
* integ on the gilbert outputs with quad_en low (it then sources its centre current into itr12
* and itr34, which the frequency plan counts). Nets between blocks carry their 5 fF estimates.
* No loop: vctrl is a bench source.
* Start: the operating point is solved with the taps held at the kicked state (.ic, no uic),
* ring_en is released at 0.5 ns, and the ring runs for 15 ns before the first slot.
* Sweep: one transient per half of the codes (0-7, 8-15), each through five control levels
* evenly spaced from 0.4 to vdd - 0.4 V (vdd/2 the middle one). At each level b[2:0] count up
* through the 8 codes, one slot each (b3 held); after each vctrl step the ring settles for 15 ns
* before the next level's first slot. A slot lasts 3.0 periods of the slowest code of its half
* at ss; the ring settles for 0.6 slot (about two periods: a unit switched on discharges its floating
* bottom plate into the node over about two cycles) after each switch, then two differential o0 crossings
* give the half period. Time step: 14 ps for codes 0-7 and 22 ps for 8-15 (50 a cycle up to
* 1.43 GHz and 0.91 GHz; a faster slot stops the run).
* Points are read before the ring has settled: a tail of 0.1 to 0.5 % follows each band switch
* (0.15 to 0.9 % at a level's first slot, 15 ns after the vctrl step), and one half period differs
* from its cycle by up to 0.5 % with the ring's phase. Any change of step or slot timing therefore
* moves single points by up to 1 % and the gains by several percent.
* Each point is a line "code vctrl_v f_hz" in ring_pts.txt; benches/ring_post.py makes the
* figures (f_low_mhz, f_high_mhz, overlap_pct, Kv per band and the ratio of its two halves,
* vctrl and Kv at the 800, 700, 600 and 500 MHz lock points). A slot whose crossings fail to
* measure or fall outside it stops the run (exit 1).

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
vb3 b3s 0 pulse(0 0 1 50p 50p 1 2)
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
* ring's loop, so gmin and source stepping do not meet its other DC solutions
* (doc/notes/ring-bench-operating-point.md)
.ic v(o0p)=0 v(o45p)=0 v(o90p)=0 v(o135p)=0
* rshunt: 1 Tohm from every node to ground, so the off band units' floating bottom plates
* have a DC path (the operating point otherwise fails to converge at some vctrl)
.options method=trap rshunt=1e12 klu
.control
* loop vectors live in the const plot (defined before any analysis); each tran is destroyed
let nlev = 5
let lev = vector(nlev)
let kl = 0
while kl < nlev
  let lev[kl] = 0.4 + kl*(vddc - 0.8)/(nlev - 1)
  let kl = kl + 1
end
let tstart = 15.5e-9
let tgap = 15e-9
let edge = 50e-12
let nslot = 8*nlev
let ts = vector(nslot)
let tw = vector(nslot)
echo "code vctrl_v f_hz" > ring_pts.txt
let grp = 0
while grp < 2
  let tmaxv = 14e-12 + grp*8e-12
  let b3v = grp*vddc
  alter @vb3[pulse] = [ $&b3v $&b3v 1 $&edge $&edge 1 2 ]

  * build the slot times, band bits and vctrl steps of the levels
  let v0 = lev[0]
  set pc = ( 0 $&v0 )
  set p0 = ( 0 0 )
  set p1 = ( 0 0 )
  set p2 = ( 0 0 )
  let t = tstart
  let kl = 0
  while kl < nlev
    let slot = 3.0*1.5e-9*(1 + 0.12*(8*grp + 7))
    if kl > 0
      let vp = lev[kl - 1]
      let vn = lev[kl]
      let te = t + edge
      set pc = ( $pc $&t $&vp $&te $&vn )
      let t = t + tgap
    end
    let js = 0
    while js < 8
      let k = 8*kl + js
      let ts[k] = t
      let tw[k] = slot
      let jp = js - 1
      if js = 0
        let jp = 7
      end
      if kl + js > 0
        let tb = t - edge
        if js = 0
          let tb = t - tgap
        end
        let te = tb + edge
        let o0 = vddc*(jp - 2*floor(jp/2))
        let o1 = vddc*(floor(jp/2) - 2*floor(jp/4))
        let o2 = vddc*floor(jp/4)
        let n0 = vddc*(js - 2*floor(js/2))
        let n1 = vddc*(floor(js/2) - 2*floor(js/4))
        let n2 = vddc*floor(js/4)
        set p0 = ( $p0 $&tb $&o0 $&te $&n0 )
        set p1 = ( $p1 $&tb $&o1 $&te $&n1 )
        set p2 = ( $p2 $&tb $&o2 $&te $&n2 )
      end
      let t = t + slot
      let js = js + 1
    end
    let kl = kl + 1
  end
  alter @vvctrl[pwl] = [ $pc ]
  alter @vb0[pwl] = [ $p0 ]
  alter @vb1[pwl] = [ $p1 ]
  alter @vb2[pwl] = [ $p2 ]

  * run the group's levels in one transient
  let tstop = t
  save v(o0p) v(o0n) v(vctrl)
  tran $&tmaxv $&tstop 0 $&tmaxv

  * time every slot: vctrl, then two differential o0 crossings after 0.6 slot: the last 0.4
  * slot holds over a period even at ss where a code runs slower than the slot's estimate
  let k = 0
  while k < nslot
    let code = 8*grp + k - 8*floor(k/8)
    let tm = ts[k] + 0.6*tw[k]
    let tend = ts[k] + tw[k]

    * preset every result: a failed meas keeps the value it had
    let ring_vc = -1
    let ring_ta = -1
    let ring_tb = -1
    meas tran ring_vc find v(vctrl) at=$&tm
    meas tran ring_ta when v(o0p)=v(o0n) cross=1 td=$&tm
    meas tran ring_tb when v(o0p)=v(o0n) cross=2 td=$&tm
    if ring_vc < 0 or ring_ta < tm or ring_tb <= ring_ta or ring_tb > tend
      echo "ring: code $&code, slot $&k of group $&grp: no vctrl or no two crossings in the slot"
      quit 1
    end

    let fr = 0.5/(ring_tb - ring_ta)
    if fr*tmaxv*50 > 1
      echo "ring: code $&code at $&fr Hz gets fewer than 50 time steps a cycle"
      quit 1
    end
    echo "$&code $&ring_vc $&fr" >> ring_pts.txt
    let k = k + 1
  end
  destroy all
  let grp = grp + 1
end
.endc
.end
