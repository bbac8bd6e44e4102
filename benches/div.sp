Avequad div bench: count of input cycles per fb cycle for N = 5...8, highest frequency, power
* The divider (div) is clocked like the ring clocks it: a pulse with 80 ps edges through 200 Ohm
* into kit inverters (inv_2 then inv_4) gives a complementary, rail-to-rail pair on ckp/ckn, with
* 5 fF of wire between blocks. fb drives a kit inv_2 (the PFD's input inverter) plus 5 fF.
* div_dummy hangs on the same ib_div net, on a second equal driver (its place on o135), and the
* real bias block (spice/bias.sp) sinks ib_div. Supplies: vdiv (div alone), vdum (div_dummy),
* vdrv (drivers, bias, fb load), so power_mw is the divider's own.
* Cases, all in this one session (alterparam + reset):
*   counts: N = 5, 6, 7, 8 at N x 100 MHz and at N x 115 MHz (acquisition overshoot);
*   fmax grid: every N at 900, 1000, 1100, 1200, 1300 MHz.
* Each case runs (7 N + 16) input cycles at 50 time steps a cycle and writes div_n<N>_f<MHz>.txt;
* benches/div_count.py counts input cycles per fb cycle (5 fb cycles after 16 settling cycles)
* and prints wrong_counts, fmax_mhz, power_mw (N = 8, 800 MHz) and dummy_power_mw.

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

.options method=trap

.control
set wr_singlescale
set wr_vecnames
* counts at N x 100 MHz and N x 115 MHz
foreach n 5 6 7 8
  foreach k 100 115
    let f = $n * $k * 1e6
    let fm = $n * $k
    alterparam nd = $n
    alterparam fclk = $&f
    reset
    let ts = 1 / (50 * f)
    let tst = (7 * $n + 16) / f
    tran $&ts $&tst 0 $&ts
    wrdata div_n{$n}_f{$&fm}.txt v(ckp) v(fb) i(vdiv) i(vdum)
  end
end
* fmax grid
foreach fm 900 1000 1100 1200 1300
  foreach n 5 6 7 8
    let f = $fm * 1e6
    alterparam nd = $n
    alterparam fclk = $&f
    reset
    let ts = 1 / (50 * f)
    let tst = (7 * $n + 16) / f
    tran $&ts $&tst 0 $&ts
    wrdata div_n{$n}_f{$fm}.txt v(ckp) v(fb) i(vdiv) i(vdum)
  end
end
.endc
.end
