buffer bench: duty cycle of I and Q at the outbuf pins, ring open loop, bands nearest 800 and 500 MHz
* Avequad. Cells: bias, v2i, ring, outbuf (o0 -> clk_i, o90 -> clk_q, each pin into 50 fF),
* gilbert (o0, o90) into integ (quad_en low: the integrator is shorted and sources its centre
* trim current into itr12/itr34), div (o45, ld = N - 1) and div_dummy (o135). Every tap carries
* its real loads, and the nets between blocks their 5 fF wire estimates, as in spice/avequad.sp.
* Open loop: vctrl is held at vmid = vdd/2 by a bench source; no pfd, cp or lpf (fb drives the
* pfd's first kit inverter, cp's bias input is a PMOS diode as in cp).
* 1. Band search at the run's corner, at vmid (details at the search below). A timing run:
*    ring_en low for 1 ns (kick), 20 ns, the frequency from two cycles of o0 after 6 ns
*    (two cycles fit down to ~300 MHz, below code 15 at ss).
* 2. For each band, 104 cycles after an 8 ns start (100 measured): the taps o0, o90 (both
*    ends), the pins and the two buffers' supply currents go to buffer_800.txt and
*    buffer_500.txt; the post script benches/buffer_post.py measures the duty cycles and prints
*    duty_i_pct and duty_q_pct (and the figures listed in it).
* Prints here: band_800, f_800_mhz, band_500, f_500_mhz (band and its frequency at vmid).
* Time step: at most 20 ps in the search and 1/50 of the cycle in the measured runs; the duty is
* read from crossings interpolated between the simulator's own points.
* CPU: 264...319 s a run at tt, ss and ff (one ngspice thread; six timing runs and 360 ns of
* measured transient on ~600 kit devices), over the 1 min the plan gave this bench.

.param b0v = 0
.param b1v = 0
.param b2v = 0
.param b3v = 0
.param ld0v = 1
.param ld1v = 1
.param ld2v = 1

vdd vdd 0 {vdd}
vss vss 0 0
* the two buffers on their own supply sources, for their power
vddi vddi 0 {vdd}
vddq vddq 0 {vdd}
vbias_en bias_en 0 {vdd}
vquad_en quad_en 0 0
vring_en ring_en 0 pwl(0 0 1n 0 1.05n {vdd})
vvctrl vctrl 0 {vdd/2}
vb0 b0 0 {vdd*b0v}
vb1 b1 0 {vdd*b1v}
vb2 b2 0 {vdd*b2v}
vb3 b3 0 {vdd*b3v}
vld0 ld0 0 {vdd*ld0v}
vld1 ld1 0 {vdd*ld1v}
vld2 ld2 0 {vdd*ld2v}

* ---- the blocks, wired as in spice/avequad.sp ----
xbias vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
xv2i  vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 v2i
xring vdd vss ring_en vbp12 vbn12 vbp34 vbn34 b0 b1 b2 b3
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
* ---------------- 1. band search at vmid ----------------
* fband[c]: frequency of code c in MHz, 0 while not timed. Codes 0 and 15 are timed first; the
* period, nearly linear in the code, gives a first guess for each target; then the guess steps
* toward the target until two adjacent timed codes bracket it (or an end code is reached), and the
* nearer of the two is taken. Every timed code is kept, so the two targets share runs.
let fband = vector(16)*0
let targets = vector(2)
let targets[0] = 800
let targets[1] = 500
let chosen = vector(2)
let it = -2
while it < 2
  if it < 0
    * the two end codes
    let cc = 15*(it + 2)
    let ntime = 1
  else
    let ft = targets[it]
    let per0 = 1/fband[0]
    let per15 = 1/fband[15]
    let g = floor(15*(1/ft - per0)/(per15 - per0) + 0.5)
    if g < 0
      let g = 0
    end
    if g > 15
      let g = 15
    end
    let cc = g
    let ntime = 0
    if fband[cc] = 0
      let ntime = 1
    end
  end
  let walk = 1
  while walk > 0
    if ntime > 0
      let bit0 = cc - 2*floor(cc/2)
      let bit1 = floor(cc/2) - 2*floor(cc/4)
      let bit2 = floor(cc/4) - 2*floor(cc/8)
      let bit3 = floor(cc/8)
      alterparam b0v = $&bit0
      alterparam b1v = $&bit1
      alterparam b2v = $&bit2
      alterparam b3v = $&bit3
      reset
      tran 20p 20n 0 20p
      meas tran srch_t1 when v(o0p)=v(o0n) rise=2 td=6n
      meas tran srch_t2 when v(o0p)=v(o0n) rise=4 td=6n
      let fband[cc] = 2/(srch_t2 - srch_t1)/1e6
      destroy all
      * a failed measure leaves fband[cc] at 0 (its vectors went with the plot): stop there
      if fband[cc] <= 0
        echo "buffer: code $&cc did not oscillate in the timing run"
        quit 1
      end
      let ntime = 0
    end
    if it < 0
      let walk = 0
    else
      * the neighbour on the target's side (f falls as the code rises)
      if fband[cc] > ft
        let c2 = cc + 1
      else
        let c2 = cc - 1
      end
      if c2 < 0
        let chosen[it] = cc
        let walk = 0
      end
      if c2 > 15
        let chosen[it] = cc
        let walk = 0
      end
      if walk > 0
        if fband[c2] = 0
          let cc = c2
          let ntime = 1
          * timed on the next pass, then compared with the code it came from
        else
          if (fband[cc] - ft)*(fband[c2] - ft) <= 0
            if abs(fband[c2] - ft) < abs(fband[cc] - ft)
              let chosen[it] = c2
            else
              let chosen[it] = cc
            end
            let walk = 0
          else
            let cc = c2
          end
        end
      end
    end
  end
  let it = it + 1
end
let band_800 = chosen[0]
let band_500 = chosen[1]
let f_800_mhz = fband[band_800]
let f_500_mhz = fband[band_500]
echo "band_800 = $&band_800"
echo "f_800_mhz = $&f_800_mhz"
echo "band_500 = $&band_500"
echo "f_500_mhz = $&f_500_mhz"

* ---------------- 2. 100 cycles a band ----------------
let kb = 0
while kb < 2
  let cc = chosen[kb]
  let bit0 = cc - 2*floor(cc/2)
  let bit1 = floor(cc/2) - 2*floor(cc/4)
  let bit2 = floor(cc/4) - 2*floor(cc/8)
  let bit3 = floor(cc/8)
  alterparam b0v = $&bit0
  alterparam b1v = $&bit1
  alterparam b2v = $&bit2
  alterparam b3v = $&bit3
  * ld = N - 1: N = 8 for the 800 MHz band, N = 5 for the 500 MHz band
  if kb = 0
    alterparam ld0v = 1
    alterparam ld1v = 1
    alterparam ld2v = 1
  else
    alterparam ld0v = 0
    alterparam ld1v = 0
    alterparam ld2v = 1
  end
  let per = 1e-6/fband[cc]
  let tmax = per/50
  let tstop = 8e-9 + 104*per
  reset
  tran $&tmax $&tstop 0 $&tmax
  if kb = 0
    wrdata buffer_800.txt v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)
  else
    wrdata buffer_500.txt v(o0p) v(o0n) v(o90p) v(o90n) v(clk_i) v(clk_q) i(vddi) i(vddq)
  end
  destroy all
  let kb = kb + 1
end
.endc
.end
