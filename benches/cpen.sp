* cpen bench: the pump's en (cp_en in the top netlist) holds it off while preset holds vctrl
*
* pfd, cp, lpf, v2i and bias as connected in the top netlist, with cp_en low and preset high, and
* the feedback off frequency: ref 100 MHz and fb 80 MHz, each a bench pulse (80 ps edges) through
* 100 Ohm and two kit inverters, so the pfd pumps up most of each cycle. vctrl and C1 start at vdd/2
* (the settling from the rails is the preset bench's); 0.3 us of pumping go by before the window.
* A pump that ignored en would pull vctrl by hundreds of mV against the preset.
* The window is 0.1 us: ref and fb repeat their relative phase every 50 ns, so it holds every
* pumping pattern twice.
* Figure:
*   cpen_dev_mv   largest |vctrl - vdd/2| from 0.3 us to 0.4 us, mV

vdd vdd 0 {vdd}
vr rs 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rr rs r0 100
xr0 r0 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_2
xr1 r1 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vf fs 0 pulse(0 {vdd} 5n 80p 80p 6.17n 12.5n)
rf fs f0 100
xf0 f0 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_2
xf1 f1 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
* preset high (bench pulse through 100 Ohm and kit inverters, rising at 10 ns); cp_en low
vps ps 0 pulse(0 {vdd} 9.9n 80p 80p 10u 20u)
rps ps p0 100
xp0 p0 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_1
xp1 p1 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2
vcpen cp_en 0 0
* integ's centre current into each itr input (2 uA)
ii1 vdd it1 2u
ii2 vdd it2 2u

xb   vdd 0 vdd ibcp ibv2i ib3 ib4 ib5 bias
xl3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfd vdd 0 ref fb up upb dn dnb late pfd
xcp  vdd 0 cp_en ibcp up upb dn dnb vctrl 0 cp
xlpf vdd 0 preset 0 0 vctrl lpf
xv2i vdd 0 vdd ibv2i vctrl it1 it2 bp1 bn1 bp2 bn2 bps bns 0 v2i
* nets between blocks: 5 fF each
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f
cwvc vctrl 0 5f
cwib ibcp 0 5f

.ic v(vctrl)={vdd/2} v(xlpf.vc1)={vdd/2}
.options method=trap klu
.tran 0.2n 0.4u

.control
run
let vm = v(vdd)[0] / 2

* preset every result: a failed meas keeps the value it had
let vmax = -1
let vmin = -1
let nup = -1
meas tran vmax max v(vctrl) from=0.3u to=0.4u
meas tran vmin min v(vctrl) from=0.3u to=0.4u
meas tran nup avg v(up) from=0.3u to=0.4u
if vmax < 0 or vmin < 0 or nup < 0
  echo "error: a measurement of the window failed"
  quit 1
end
let dev = vmax - vm
if vm - vmin > dev
  let dev = vm - vmin
end
let devmv = dev * 1e3
* the stimulus must really pump: up high for most of the time
if nup < 0.3 * vm
  echo "error: the pfd does not pump up in this run"
  quit 1
end
echo "cpen_dev_mv = $&devmv"
.endc
.end
