buffer bench: duty cycle of I and Q at the outbuf pins, ring open loop, bands nearest 800 and 500 MHz
* Avequad. Cells: bias, v2i, ring, outbuf (o0 -> clk_i, o90 -> clk_q, each pin into 50 fF),
* gilbert (o0, o90) into integ (quad_en low: the integrator is shorted and sources its centre
* trim current into itr12/itr34), div (o45, ld = N - 1) and div_dummy (o135). Every tap carries
* its real loads, and the nets between blocks their 5 fF wire estimates, as in spice/avequad.sp.
* Open loop: vctrl is held at vmid = vdd/2 by a bench source; no pfd, cp or lpf (fb drives the
* pfd's first kit inverter, cp's bias input is a PMOS diode as in cp).
* Two transient runs, each from one operating point with the ring unpowered (see vddr):
* 1. 800 MHz run (25 ps steps): 20 ns for the bias to settle after the ring supply comes up,
*    then the band search, one code after another in the same run (codes 0 and 15, then
*    neighbours of the period-linear guess until each target lies between two timed codes; the
*    nearer is used); then the 800 MHz band, 4 ns to settle (a code settles within a cycle) and
*    44 cycles.
* 2. 500 MHz run (25 ps steps as well): started at its band, 25 ns and 44 cycles. The delay
*    skew needs the fixed step: at 1/50 of the 500 MHz cycle (40 ps) it read 2.2 ps against
*    0.0 ps at 12.5 ps.
* The taps o0, o90 (both ends), the pins and the two buffers' supply currents go to
* buffer_800.txt and buffer_500.txt; benches/buffer_post.py measures the last 40 whole cycles
* of each (five divider cycles at N = 8, eight at N = 5) and prints duty_i_pct and duty_q_pct
* (and the figures listed in it). Against the last 100 of 104 cycles, the first 40 moved the
* duty cycles by 0.09 % at most and the delay skew by 0.9 ps at most, in the buffer runs of the
* CI run of ddb7dc7 (tt, ss, ff and three mismatch samples, both bands).
* Prints here: band_800, f_800_mhz, band_500, f_500_mhz (band and its frequency at vmid).

.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
* the two buffers on their own supply sources, for their power
vddi vddi 0 {vdd}
vddq vddq 0 {vdd}
* ring supply: 0 V through the operating point, up from 1 to 3 ns. A running ring makes the
* operating point fail at ss (pseudo-transient start); the ring stays kicked (en low) until 3.5 ns.
vddr vddr 0 pwl(0 0 1n 0 3n {vdd})
vbias_en bias_en 0 {vdd}
vquad_en quad_en 0 0
vring_en ring_en 0 pwl(0 0 3.5n 0 3.55n {vdd})
vvctrl vctrl 0 {vdd/2}
* band bits and ld are stepped by the control section (alter) while the run is stopped;
* ld = N - 1 = 7 (N = 8) in the 800 MHz run, 4 (N = 5) in the 500 MHz run
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vld0 ld0 0 {vdd}
vld1 ld1 0 {vdd}
vld2 ld2 0 {vdd}

* ---- the blocks, wired as in spice/avequad.sp ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
* v2i's lock input low bypasses the slow line's filter: a static bench's vctrl steps reach the
* slow line within a few ns
xv2i  vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns vss v2i
xring vddr vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3
+     o0p o0n o45p o45n o90p o90n o135p o135n ring
xdiv  vdd vss bias_en ib_div o45p o45n ld0 ld1 ld2 fb div
xdum  vdd vss bias_en ib_div o135p o135n div_dummy
xgil  vdd vss bias_en ib_gil o0p o0n o90p o90n gp gn gilbert
xint  vdd vss quad_en ib_int gp gn itr12 itr34 integ
xobi  vddi vss o0p o0n clk_i outbuf
xobq  vddq vss o90p o90n clk_q outbuf

* ---- the loads outside the blocks under test ----
* the pins' external load (the specified 50 fF)
cload_i clk_i 0 50f
cload_q clk_q 0 50f
* fb into the pfd's first input inverter
xfbl fb vss vss vdd vdd fbb sky130_fd_sc_hd__inv_1
* ib_cp into a PMOS diode, as the pump receives it
xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- estimated wire loads of the nets between blocks (5 fF each), as in the top netlist ----
cw_ibcp  ib_cp  vss 5f
cw_ibv2i ib_v2i vss 5f
cw_ibdiv ib_div vss 5f
cw_ibgil ib_gil vss 5f
cw_ibint ib_int vss 5f
cw_vbp12 vbp12  vss 5f
cw_vbn12 vbn12  vss 5f
cw_vbp34 vbp34  vss 5f
cw_vbn34 vbn34  vss 5f
cw_vbps vbps vss 5f
cw_vbns vbns vss 5f
cw_itr12 itr12  vss 5f
cw_itr34 itr34  vss 5f
cw_o0p   o0p    vss 5f
cw_o0n   o0n    vss 5f
cw_o45p  o45p   vss 5f
cw_o45n  o45n   vss 5f
cw_o90p  o90p   vss 5f
cw_o90n  o90n   vss 5f
cw_o135p o135p  vss 5f
cw_o135n o135n  vss 5f
cw_fb    fb     vss 5f
cw_vctrl vctrl  vss 5f
cw_gp    gp     vss 5f
cw_gn    gn     vss 5f

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)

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
let per = 0
let tend = 0

* ---------------- 1. 800 MHz run: bias settling, then the band search ----------------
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
        echo "buffer: code $&cc gave no two cycles in its timing window"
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

* ---------------- 2. 800 MHz band, N = 8: 4 ns to settle, then 44 cycles ----------------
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
let per = 1e-6/fband[cc]
let tend = tnow + 4e-9 + 44*per
delete all
stop when time > $&tend
resume
wrdata buffer_800.txt v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)
destroy all

* ---------------- 3. 500 MHz run at its band, N = 5: 25 ns, then 44 cycles ----------------
reset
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
alter vld0 dc = 0
alter vld1 dc = 0
let per = 1e-6/fband[cc]
let tend = 25e-9 + 44*per
delete all
save v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)
stop when time > $&tend
tran 25p 3u 0 25p
wrdata buffer_500.txt v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)
destroy all
.endc
.end
