Avequad div bench: count of input cycles per fb cycle for N = 5...8, highest frequency, power
* The divider (div) is clocked like the ring clocks it: a pulse with 80 ps edges through 200 Ohm
* into kit inverters (inv_2 then inv_4) gives a complementary, rail-to-rail pair on ckp/ckn, with
* 5 fF of wire between blocks. fb drives a kit inv_2 (the PFD's input inverter) plus 5 fF.
* div_dummy hangs on the same ib_div net, on a second equal driver (its place on o135), and the
* real bias block (spice/bias.sp) sinks ib_div. Supplies: vdiv (div alone), vdum (div_dummy),
* vdrv (drivers, bias, fb load), so power_mw is the divider's own.
* Cases, all in this one session (alter on the load bits and the clock), each from its own
* operating point:
*   counts: N = 5, 6, 7, 8 at N x 100 MHz and at N x 115 MHz (acquisition overshoot);
*   fmax grid: 900, 1000, 1100, 1200, 1300 MHz, every N at each, lowest first.
* A case runs at 50 time steps an input cycle and ends at the sixth rising edge of fb after
* 2 settling cycles, so it holds the 5 fb cycles that benches/div_count.py counts. The grid stops
* at the first frequency where an N gives fb periods other than N input cycles: the highest good
* frequency needs every point below it and the first failing one, never the points above.

.param nd=8
.param fclk=800e6
.param mld={nd-1}
.param b0v={vdd*(mld-2*floor(mld/2))}
.param b1v={vdd*(floor(mld/2)-2*floor(mld/4))}
.param b2v={vdd*floor(mld/4)}
.param tper={1/fclk}
.param thi={0.5/fclk-80e-12}

vdiv vdiv 0 {vdd}
vdum vdum 0 {vdd}
vdrv vdrv 0 {vdd}
ven en 0 {vdd}
vl0 ld0 0 {b0v}
vl1 ld1 0 {b1v}
vl2 ld2 0 {b2v}

* bias block: ib_div feeds div and div_dummy; the other outputs sink into vdrv
xbias vdrv 0 en ib_cp ib_v2i ib_div ib_gil ib_int bias
vbcp ib_cp vdrv 0
vbv2i ib_v2i vdrv 0
vbgil ib_gil vdrv 0
vbint ib_int vdrv 0
cw_ibdiv ib_div 0 5f

* clock for div (ring tap o45): complementary pulses, 80 ps edges, 200 Ohm, kit inverters
vca sa 0 pulse(0 {vdd} 0 80p 80p {thi} {tper})
vcb sb 0 pulse({vdd} 0 0 80p 80p {thi} {tper})
rsa sa sa1 200
rsb sb sb1 200
xia1 sa1 0 0 vdrv vdrv sa2 sky130_fd_sc_hd__inv_2
xib1 sb1 0 0 vdrv vdrv sb2 sky130_fd_sc_hd__inv_2
xia2 sa2 0 0 vdrv vdrv ckp sky130_fd_sc_hd__inv_4
xib2 sb2 0 0 vdrv vdrv ckn sky130_fd_sc_hd__inv_4
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f

* the same for div_dummy (ring tap o135)
xqa1 sa1 0 0 vdrv vdrv qa2 sky130_fd_sc_hd__inv_2
xqb1 sb1 0 0 vdrv vdrv qb2 sky130_fd_sc_hd__inv_2
xqa2 qa2 0 0 vdrv vdrv cqp sky130_fd_sc_hd__inv_4
xqb2 qb2 0 0 vdrv vdrv cqn sky130_fd_sc_hd__inv_4
cw_cqp cqp 0 5f
cw_cqn cqn 0 5f

xdut vdiv 0 en ib_div ckp ckn ld0 ld1 ld2 fb div
xdum vdum 0 en ib_div cqp cqn div_dummy

* fb load: the PFD's input inverter plus the wire between blocks
xfbl fb 0 0 vdrv vdrv fbo sky130_fd_sc_hd__inv_2
cw_fb fb 0 5f

* Give the operating point's own Newton run 3000 iterations: within fewer it falls back to gmin
* stepping (at ff after 500), which takes longer.
.options method=trap klu itl1=3000

.csparam vmid={vdd/2}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let settle = 2

* case list: counts first, then the grid by rising frequency
compose cn values 5 5 6 6 7 7 8 8 5 6 7 8 5 6 7 8 5 6 7 8 5 6 7 8 5 6 7 8
compose cf values 500 575 600 690 700 805 800 920 900 900 900 900 1000 1000 1000 1000 1100 1100 1100 1100 1200 1200 1200 1200 1300 1300 1300 1300
compose cg values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let gridstop = 1e6
save v(ckp) v(fb) i(vdiv) i(vdum)
let k = 0
while k < length(cn)
  let n = cn[k]
  let fm = cf[k]
  let run = 1
  if cg[k] > 0
    if fm > gridstop
      let run = 0
    end
  end
  if run > 0

    * Set N and the clock with alter, not alterparam: a reset reloads the kit's models (1.2 s).
    let f = fm * 1e6
    let per = 1 / f
    let thi = per / 2 - 80e-12
    let m = n - 1
    let b0 = vhigh * (m - 2 * floor(m / 2))
    let b1 = vhigh * (floor(m / 2) - 2 * floor(m / 4))
    let b2 = vhigh * floor(m / 4)
    alter vl0 dc = $&b0
    alter vl1 dc = $&b1
    alter vl2 dc = $&b2
    alter @vca[pulse] = [ 0 $&vhigh 0 80p 80p $&thi $&per ]
    alter @vcb[pulse] = [ $&vhigh 0 0 80p 80p $&thi $&per ]
    let ts = per / 50

    * Count only edges that stop the run two time steps after the settling cycles: the crossing
    * then lies after them too, and the post counts from the same edge.
    let tcount = (settle + 0.04) * per
    let tend = (settle + 5 * n + 12) * per

    * Run from one fb edge to the next; the sixth rising edge after the settling cycles ends
    * the case (the next tran replaces the paused one). Only conditions on the waveforms stop
    * it: a stop on time would fall in the past of the paused run. The first stop, at the first
    * clock edge, comes after the run's own vectors exist (a stop at its first time point
    * leaves the vectors below outside the run's plot).
    stop when v(ckp) > $&vmid
    tran $&ts $&tend 0 $&ts
    let edges = 0
    let tfb = vector(6)
    delete all
    stop when v(fb) < $&vmid
    resume
    while edges < 6
      delete all
      let tnow = vecmax(time)
      if tnow >= tend * 0.9999
        break
      end
      stop when v(fb) > $&vmid
      resume
      delete all
      let tnow = vecmax(time)
      if tnow >= tend * 0.9999
        break
      end
      if tnow > tcount
        let tfb[edges] = tnow
        let edges = edges + 1
      end
      if edges < 6
        stop when v(fb) < $&vmid
        resume
      end
    end
    wrdata div_n{$&n}_f{$&fm}.txt v(ckp) v(fb) i(vdiv) i(vdum)

    * Mark the grid's first bad frequency from the fb periods (the count itself is the post's)
    if cg[k] > 0
      let bad = 0
      if edges < 6
        let bad = 1
      else
        let j = 0
        while j < 5
          if abs(tfb[j + 1] - tfb[j] - n * per) > per / 2
            let bad = 1
          end
          let j = j + 1
        end
      end
      if bad > 0
        echo "grid: N $&n fails at $&fm MHz; the frequencies above it are left out"
        let gridstop = fm
      end
    end
  end
  let k = k + 1
end
.endc
.end
