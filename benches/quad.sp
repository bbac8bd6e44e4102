quad bench: quadrature error after correction, open loop, bands nearest 800 and 500 MHz
* Avequad. Cells: bias, v2i, ring, gilbert, integ, outbuf (o0, o90, each into 50 fF) and
* div_dummy (o45 and o135): the four taps carry their real loads, and the nets between blocks
* their 5 fF wire estimates, as in spice/avequad.sp. div_dummy is div's input stage with the gate
* load of div's clock buffer, so on o45 it loads the tap as div does; the counter itself, which
* would double the CPU time of this bench, is left out (its kickback reaches o45 only through
* that input stage). No PLL: vctrl is held at vmid = vdd/2 by a bench source.
* One transient run at 25 ps steps (1/50 of an 800 MHz cycle) from one operating point, with the
* ring unpowered (see vddr): 20 ns for the bias to settle after the ring supply comes up, then
* the band search, one code after another in the same run (codes 0 and 15, then neighbours of
* the period-linear guess until each target lies between two timed codes; the nearer is used).
* Then the 800 MHz band with quad_en low for 20 ns and 0.45 us with the correction on, and the
* 500 MHz band with quad_en low for 20 ns (the integrator shorted) and 0.30 us on. In the CI run
* of ddb7dc7 (extracted ring, tt, ss, ff and the ten mismatch samples) the tap error moved less
* than 0.02 degree after 0.40 us on in either band, so the 800 MHz band's 0.6 us was cut to this.
* That no longer holds: on b85544d the quadrature loop settles with a time constant of about
* 100 ns at 800 MHz, and mismatch sample 1 at tt moves 0.043 degree from 0.40 to 0.45 us and
* reads -2.265 degree at 0.45 us against -2.379 at 0.9 us (design note "integ: a faster
* common-mode loop does not shorten the quad benches"; signoff/pending, quad-buffer-settled-reading).
* The integrator's output common mode settles within 20 mV in 31 to 40 ns. In the CI run of 3fe9c44
* (tt, ss, ff and the ten samples) the 500 MHz band's tap error moved at most 0.011 degree from 0.30 to 0.45 us
* on, so it runs 0.30 us. The 500 MHz band keeps the 25 ps step:
* at 1/50 of its own cycle (40 ps) the taps read 0.12 degree and the pins 0.53 degree at tt,
* against 0.00 and 0.02 at 25 ps.
* The waveforms (differential taps o0, o90, the pins clk_i, clk_q and quad_en) go to
* quad_800.txt (the run up to the end of its band) and quad_500.txt (the whole run);
* benches/quad_post.py measures the quadrature error at the taps and at the pins, in the 15 ns
* before quad_en's last rise (correction off) and in the last 40 ns.
* Prints here: band_800, f_800_mhz, band_500, f_500_mhz (band and its frequency at vmid).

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

.options method=trap noinit klu
.control
set wr_singlescale
set wr_vecnames
save v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) v(gp) v(gn) v(itr12) v(itr34) v(quad_en)

* search state, made before the first run so that it outlives the run's plot
* fband[c] = frequency of code c in MHz, 0 = not timed yet
let fband = vector(16)*0
let ntg = 2
* vectors one longer than ntg (a one-element vector would be a scalar)
let targets = vector(ntg + 1)
let targets[0] = 800
let targets[1] = 500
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

* ---------------- 1. bias settling, then the band search ----------------
let tnow = 20e-9
stop when time > $&tnow
tran 25p 3u 0 25p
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
        echo "quad: code $&cc gave no two cycles in its timing window"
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
let band_500 = chosen[1]
let f_800_mhz = fband[band_800]
let f_500_mhz = fband[band_500]
echo "band_800 = $&band_800"
echo "f_800_mhz = $&f_800_mhz"
echo "band_500 = $&band_500"
echo "f_500_mhz = $&f_500_mhz"

* ---------------- 2. 800 MHz band: 20 ns with the correction off, then 0.45 us on ----------------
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
wrdata quad_800.txt o0d o90d v(clk_i) v(clk_q) vd_int v(itr12) v(itr34) v(quad_en)

* ---------------- 3. 500 MHz band, same run: 20 ns with the correction off, then 0.30 us on ----------------
alter vquad_en dc = 0
let cc = chosen[1]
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
let tq = tend + 20e-9
delete all
stop when time > $&tq
resume
alter vquad_en dc = $&vddc
let tend = tq + 300e-9
delete all
stop when time > $&tend
resume
let o0d = v(o0p) - v(o0n)
let o90d = v(o90p) - v(o90n)
let vd_int = v(gp) - v(gn)
wrdata quad_500.txt o0d o90d v(clk_i) v(clk_q) vd_int v(itr12) v(itr34) v(quad_en)
destroy all
.endc
.end
