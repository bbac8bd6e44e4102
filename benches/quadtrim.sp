quadtrim bench: the quadrature loop removes a known load's shift, and with the right sign
* Avequad. The quad bench's circuit (cells bias, v2i, ring, gilbert, integ, outbuf, div_dummy on
* o45 and o135; see benches/quad.sp), at the band nearest 800 MHz at vmid, plus kit MIM
* capacitors on the eight ring taps: 1 x 1 um (~2.6 fF) on each in the base run; in run l12 the
* four nodes of stages 1-2 (o45, o90) get 1.6 x 1.6 um (~6.1 fF, +3.5 fF), in run l34 those of
* stages 3-4 (o135, o0). A load on stages 1-2 delays Q: the error rises; on 3-4 it falls.
* The load is small because the trim reaches only ~+/-0.9 degree (+/-15 % of the half current;
* +11 fF shifts Q by ~2.5 degrees, see doc/notes/quad-trim-authority.md).
* Three runs at 10 ps steps, each from one operating point with the ring unpowered (see vddr).
* Keep the step at 10 ps. At 25 ps the detector's charge a cycle is off by tenths of a degree,
* by an amount that changes with the ring's frequency: the base run settled at -0.18 degree at
* 812 MHz and -0.50 at 804 MHz (ff, vctrl 20 mV lower), and at 10 ps both read -0.08 (design
* note "quadtrim at ff: the 25 ps step, not the loop, moved the detector's null").
* Base run: 20 ns for the bias to settle, the band search in the same run (as in
* benches/quad.sp), then the band with quad_en low for 20 ns and 0.45 us with the correction on.
* Runs l12 and l34: started at that band, quad_en low until the base run's quad_en rose, then
* 0.45 us. The same times keep the three runs alike while the bias and the integrator's common
* mode settle after the ring starts. In the CI run of 3fe9c44 the worse removed share read 80.9,
* 79.1 and 79.7 % at ss with the window ending 0.45, 0.30 and 0.60 us after quad_en rose (tt and
* ff within 1.1 points of 0.60 us at 0.45), so the runs stop at 0.45 us, not 0.6.
* benches/quad_post.py reads trim_base.txt, trim_l12.txt and trim_l34.txt and prints the share
* of each load's shift that the loop removes (trim_removed_pct, the worse of the two) and the
* shifts themselves: a dead loop leaves ~0 %, a reversed one a negative share.
* Prints here: band_800, f_800_mhz.

.param c12 = 1
.param c34 = 1
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
* ring supply: 0 V through the operating point, up from 1 to 3 ns. A running ring makes the
* operating point fail at ss (pseudo-transient start); the ring stays kicked (en low) until 3.5 ns.
vddr vddr 0 pwl(0 0 1n 0 3n {vdd})
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 pwl(0 0 3.5n 0 3.55n {vdd})
* quad_en and the band bits are stepped by the control section (alter) while the run is stopped
vquad_en quad_en 0 0
vvctrl vctrl 0 {vdd/2}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* ---- the blocks, wired as in spice/avequad.sp (no pfd, cp, lpf) ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
* v2i's lock input low bypasses the slow line's filter: a static bench's vctrl steps reach the
* slow line within a few ns
xv2i vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns vss v2i
xring vddr vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3
+ o0p o0n o45p o45n o90p o90n o135p o135n ring
* div's place on o45 (see above); div's ib diode (2/1 um) stays, and both dummies tap it
xdv45 vdd vss bias_en ib_div o45p o45n div_dummy
xdum vdd vss bias_en ib_div o135p o135n div_dummy
xdivd ib_div ib_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgil vdd vss bias_en ib_gil o0p o0n o90p o90n gp gn gilbert
xint vdd vss quad_en ib_int gp gn itr12 itr34 integ
xobi vdd vss o0p o0n clk_i outbuf
xobq vdd vss o90p o90n clk_q outbuf
* the pins' external load
cload_i clk_i 0 50f
cload_q clk_q 0 50f
* bias_cp has no pump here: a PMOS diode as cp's receiving end keeps its mirror in place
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

* known loads: kit MIM on every tap, stages 1-2 (o45, o90) sized by c12, stages 3-4 by c34
xk45p o45p vss sky130_fd_pr__cap_mim_m3_1 w={c12} l={c12}
xk45n o45n vss sky130_fd_pr__cap_mim_m3_1 w={c12} l={c12}
xk90p o90p vss sky130_fd_pr__cap_mim_m3_1 w={c12} l={c12}
xk90n o90n vss sky130_fd_pr__cap_mim_m3_1 w={c12} l={c12}
xk135p o135p vss sky130_fd_pr__cap_mim_m3_1 w={c34} l={c34}
xk135n o135n vss sky130_fd_pr__cap_mim_m3_1 w={c34} l={c34}
xk0p o0p vss sky130_fd_pr__cap_mim_m3_1 w={c34} l={c34}
xk0n o0n vss sky130_fd_pr__cap_mim_m3_1 w={c34} l={c34}

.options method=trap noinit klu
.control
set wr_singlescale
set wr_vecnames
save v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) v(gp) v(gn) v(quad_en)

* search state, made before the first run so that it outlives the run's plot
* fband[c] = frequency of code c in MHz, 0 = not timed yet
let fband = vector(16)*0
let ntg = 1
* vectors one longer than ntg (a one-element vector would be a scalar)
let targets = vector(ntg + 1)
let targets[0] = 800
let chosen = vector(ntg + 1)*0
let tdone = vector(ntg + 1)*0
let tdone[ntg] = 1
* timing list: codes 0 and 15 first
let queue = vector(17)
let queue[0] = 0
let queue[1] = 15
let nq = 2
let iq = 0
let it = 0
let phase = 0
let cc = 0
let c = 0
let c2 = 0
let g = 0
let ft = 0
let t0 = 0
let t15 = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let vbit = 0
let tm = 0
let srch_t1 = -1
let srch_t2 = -1
let pwin = 0
* the base run's correction start, kept for the load runs
let tqv = vector(2)*0

* ---------------- 1. base run: bias settling, then the band search ----------------
let tnow = 20e-9
stop when time > $&tnow
tran 10p 3u 0 10p
let it = 0
while phase < 3
  * time every code in the queue that has no frequency yet
  while iq < nq
    let cc = queue[iq]
    if fband[cc] = 0
      * switch to code cc, wait 2 ns, then time two cycles of o0. The run stops three
      * periods later, each taken as 1.3 x the period-linear estimate; before that is known,
      * code 0 (the fastest) as 2 ns and code 15 as 3 x code 0's. A failed measure must not be
      * retried: signoff voids a run whose log holds one.
      let bit0 = cc - 2*floor(cc/2)
      let bit1 = floor(cc/2) - 2*floor(cc/4)
      let bit2 = floor(cc/4) - 2*floor(cc/8)
      let bit3 = floor(cc/8)
      let vbit = vddc*bit0
      alter vb0 dc = $&vbit
      let vbit = vddc*bit1
      alter vb1 dc = $&vbit
      let vbit = vddc*bit2
      alter vb2 dc = $&vbit
      let vbit = vddc*bit3
      alter vb3 dc = $&vbit
      if fband[0] = 0
        let pwin = 2e-9
      else
        if fband[15] = 0
          let pwin = 3e-6/fband[0]
        else
          let pwin = 1.3e-6*(1/fband[0] + (1/fband[15] - 1/fband[0])*cc/15)
        end
      end
      let tm = tnow + 2e-9
      let tnow = tm + 3*pwin
      delete all
      stop when time > $&tnow
      resume
      let srch_t1 = -1
      let srch_t2 = -1
      meas tran srch_t1 when v(o0p)=v(o0n) rise=1 td=$&tm
      meas tran srch_t2 when v(o0p)=v(o0n) rise=3 td=$&tm
      if srch_t1 < 0
        let srch_t2 = -1
      end
      if srch_t2 < 0
        echo "quadtrim: code $&cc gave no two cycles in its timing window"
        quit 1
      end
      let fband[cc] = 2/(srch_t2 - srch_t1)/1e6
    end
    let iq = iq + 1
  end
  if phase = 0
    * period linear in code: guess the code nearest each target
    let t0 = 1/fband[0]
    let t15 = 1/fband[15]
    let it = 0
    while it < ntg
      let g = floor(15*(1/targets[it] - t0)/(t15 - t0) + 0.5)
      if g < 0
        let g = 0
      end
      if g > 15
        let g = 15
      end
      let chosen[it] = g
      let it = it + 1
    end
    let it = 0
    while it < ntg
      let queue[it] = chosen[it]
      let it = it + 1
    end
    let nq = ntg
    let iq = 0
    let phase = 1
  else
    * step each target's guess toward its target until it is bracketed (or at an end)
    let nq = 0
    let it = 0
    while it < ntg
      if tdone[it] = 0
        let c = chosen[it]
        let ft = targets[it]
        * f falls as the code rises
        if fband[c] > ft
          let c2 = c + 1
        else
          let c2 = c - 1
        end
        if c2 < 0
          let tdone[it] = 1
        end
        if c2 > 15
          let tdone[it] = 1
        end
        if tdone[it] = 0
          if fband[c2] = 0
            let queue[nq] = c2
            let nq = nq + 1
          else
            * both timed: bracketed if they lie on both sides of the target
            if (fband[c] - ft)*(fband[c2] - ft) <= 0
              if abs(fband[c2] - ft) < abs(fband[c] - ft)
                let chosen[it] = c2
              end
              let tdone[it] = 1
            else
              let chosen[it] = c2
            end
          end
        end
      end
      let it = it + 1
    end
    let iq = 0
    if mean(tdone) = 1
      let phase = 3
    end
  end
end
let band_800 = chosen[0]
let f_800_mhz = fband[band_800]
echo "band_800 = $&band_800"
echo "f_800_mhz = $&f_800_mhz"

* ---------------- 2. base run at that band: 20 ns off, then 0.45 us on ----------------
let cc = chosen[0]
let bit0 = cc - 2*floor(cc/2)
let bit1 = floor(cc/2) - 2*floor(cc/4)
let bit2 = floor(cc/4) - 2*floor(cc/8)
let bit3 = floor(cc/8)
let vbit = vddc*bit0
alter vb0 dc = $&vbit
let vbit = vddc*bit1
alter vb1 dc = $&vbit
let vbit = vddc*bit2
alter vb2 dc = $&vbit
let vbit = vddc*bit3
alter vb3 dc = $&vbit
let tq = tnow + 20e-9
let tqv[0] = tq
delete all
stop when time > $&tq
resume
alter vquad_en dc = $&vddc
let tend = tq + 450e-9
delete all
stop when time > $&tend
resume
let o0d = v(o0p) - v(o0n)
let o90d = v(o90p) - v(o90n)
let vd_int = v(gp) - v(gn)
wrdata trim_base.txt o0d o90d v(clk_i) v(clk_q) vd_int v(quad_en)
destroy all

* ---------------- 3. runs l12 and l34 at that band, on the base run's timeline ----------------
let kr = 1
while kr < 3
  if kr = 1
    alterparam c12 = 1.6
    alterparam c34 = 1
  else
    alterparam c12 = 1
    alterparam c34 = 1.6
  end
  reset
  let bit0 = cc - 2*floor(cc/2)
  let bit1 = floor(cc/2) - 2*floor(cc/4)
  let bit2 = floor(cc/4) - 2*floor(cc/8)
  let bit3 = floor(cc/8)
  let vbit = vddc*bit0
  alter vb0 dc = $&vbit
  let vbit = vddc*bit1
  alter vb1 dc = $&vbit
  let vbit = vddc*bit2
  alter vb2 dc = $&vbit
  let vbit = vddc*bit3
  alter vb3 dc = $&vbit
  alter vquad_en dc = 0
  delete all
  save v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) v(gp) v(gn) v(quad_en)
  let tq = tqv[0]
  stop when time > $&tq
  tran 10p 3u 0 10p
  alter vquad_en dc = $&vddc
  let tend = tq + 450e-9
  delete all
  stop when time > $&tend
  resume
  let o0d = v(o0p) - v(o0n)
  let o90d = v(o90p) - v(o90n)
  let vd_int = v(gp) - v(gn)
  if kr = 1
    wrdata trim_l12.txt o0d o90d v(clk_i) v(clk_q) vd_int v(quad_en)
  else
    wrdata trim_l34.txt o0d o90d v(clk_i) v(clk_q) vd_int v(quad_en)
  end
  destroy all
  let kr = kr + 1
end
.endc
.end
