pump charge at the lock edge
* cplock bench: the pump, driven by the pfd at zero edge error with vctrl held at vdd/2, while
* lock rises (bench pulse through 100 Ohm and two kit inverters, as the logic's flop would drive
* it). The edge falls 0.2 ns after a pair of aligned ref and fb edges, inside the pfd's reset pulse,
* the harder case for the pump's steering. Lock is low for the first 125 ns, so dum has settled
* with the seven fingers steered into it (pumpq's settling is about 100 ns).
* Figure:
*   cplock_edge_fc  |net charge into vctrl over the ten reference cycles from the edge, less ten
*                   times the charge of the last cycle (lock high, settled)|, fC; the kick the
*                   lock edge gives the loop, as a phase step of that charge over Icp

vdd vdd 0 {vdd}
xb vdd 0 vdd ib0 ib1 ib2 ib3 ib4 bias
* bias outputs the bench does not use, each into a kit diode load
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

vr0 rs0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr0 rs0 ref0 100
vf0 fs0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf0 fs0 fb0 100
xp0 vdd 0 ref0 fb0 up0 upb0 dn0 dnb0 late0 pfd
vlk lks 0 pwl(0 0 125.2n 0 125.3n {vdd})
rlk lks lk1 100
xlk1 lk1 0 0 vdd vdd lk2 sky130_fd_sc_hd__inv_1
xlk2 lk2 0 0 vdd vdd lk sky130_fd_sc_hd__inv_2
xc0 vdd 0 vdd ib0 up0 upb0 dn0 dnb0 vc0 lk cp
vct0 vc0 0 {vdd/2}
cwu0 up0 0 5f
cwub0 upb0 0 5f
cwd0 dn0 0 5f
cwdb0 dnb0 0 5f
cwi0 ib0 0 5f
cwlk lk 0 5f

.options method=trap klu chgtol=3e-17
.tran 20p 235n 0 20p

.control
run
let qe = -1e30
let ql = -1e30
meas tran qe integ i(vct0) from=125n to=225n
meas tran ql integ i(vct0) from=225n to=235n
if qe < -1e29
  echo "cplock: no charge over the edge's cycles"
  quit 1
end
if ql < -1e29
  echo "cplock: no charge over the last cycle"
  quit 1
end
let qk = (qe - 10*ql)*1e15
let qlf = ql*1e15
echo "cplock: $&qk fC over the ten cycles from the edge, $&qlf fC a cycle settled"
let edge = abs(qk)
echo "cplock_edge_fc = $&edge"
.endc
.end
