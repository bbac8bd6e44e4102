pump net charge at zero edge error

vdd vdd 0 {vdd}
xb vdd 0 vdd ib0 ib1 ib2 ib3 ib4 bias

* channel 0: vctrl at the window bottom, ref and fb edges aligned
vr0 rs0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr0 rs0 ref0 100
vf0 fs0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf0 fs0 fb0 100
xp0 vdd 0 ref0 fb0 up0 upb0 dn0 dnb0 late0 pfd
xc0 vdd 0 vdd ib0 up0 upb0 dn0 dnb0 vc0 vdd cp
vct0 vc0 0 {0.4}
cwu0 up0 0 5f
cwub0 upb0 0 5f
cwd0 dn0 0 5f
cwdb0 dnb0 0 5f
cwi0 ib0 0 5f

* channel 1: vctrl at the quarter window, ref and fb edges aligned
vr1 rs1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr1 rs1 ref1 100
vf1 fs1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf1 fs1 fb1 100
xp1 vdd 0 ref1 fb1 up1 upb1 dn1 dnb1 late1 pfd
xc1 vdd 0 vdd ib1 up1 upb1 dn1 dnb1 vc1 vdd cp
vct1 vc1 0 {0.4 + (vdd - 0.8)*0.25}
cwu1 up1 0 5f
cwub1 upb1 0 5f
cwd1 dn1 0 5f
cwdb1 dnb1 0 5f
cwi1 ib1 0 5f

* channel 2: vctrl at the mid window, ref and fb edges aligned
vr2 rs2 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr2 rs2 ref2 100
vf2 fs2 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf2 fs2 fb2 100
xp2 vdd 0 ref2 fb2 up2 upb2 dn2 dnb2 late2 pfd
xc2 vdd 0 vdd ib2 up2 upb2 dn2 dnb2 vc2 vdd cp
vct2 vc2 0 {vdd/2}
cwu2 up2 0 5f
cwub2 upb2 0 5f
cwd2 dn2 0 5f
cwdb2 dnb2 0 5f
cwi2 ib2 0 5f

* channel 3: vctrl at the three quarters, ref and fb edges aligned
vr3 rs3 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr3 rs3 ref3 100
vf3 fs3 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf3 fs3 fb3 100
xp3 vdd 0 ref3 fb3 up3 upb3 dn3 dnb3 late3 pfd
xc3 vdd 0 vdd ib3 up3 upb3 dn3 dnb3 vc3 vdd cp
vct3 vc3 0 {0.4 + (vdd - 0.8)*0.75}
cwu3 up3 0 5f
cwub3 upb3 0 5f
cwd3 dn3 0 5f
cwdb3 dnb3 0 5f
cwi3 ib3 0 5f

* channel 4: vctrl at the window top, ref and fb edges aligned
vr4 rs4 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rr4 rs4 ref4 100
vf4 fs4 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rf4 fs4 fb4 100
xp4 vdd 0 ref4 fb4 up4 upb4 dn4 dnb4 late4 pfd
xc4 vdd 0 vdd ib4 up4 upb4 dn4 dnb4 vc4 vdd cp
vct4 vc4 0 {vdd - 0.4}
cwu4 up4 0 5f
cwub4 upb4 0 5f
cwd4 dn4 0 5f
cwdb4 dnb4 0 5f
cwi4 ib4 0 5f

.options method=trap klu chgtol=3e-17
* the first aligned edges (5 ns) clear whatever state the flip-flops take at the operating
* point; the pump's dum node then needs ~100 ns to return to vctrl (its follower slews at
* ~12 V/us on 4 pF), so the charge is taken over the last three cycles
.tran 20p 164.6n 0 20p

.control
run

* charge into each vctrl source over the last three cycles (> 0: up-heavy)
let worst = 0
let q0 = -1e30
meas tran q0 integ i(vct0) from=134.5n to=164.5n
if q0 < -1e29
  echo "pumpq: no charge figure on channel 0"
  quit 1
end
let qc0 = q0/3*1e15
let vk = v(vc0)[0]
echo "vctrl $&vk V: $&qc0 fC a cycle"
if abs(qc0) > worst
  let worst = abs(qc0)
end
let q1 = -1e30
meas tran q1 integ i(vct1) from=134.5n to=164.5n
if q1 < -1e29
  echo "pumpq: no charge figure on channel 1"
  quit 1
end
let qc1 = q1/3*1e15
let vk = v(vc1)[0]
echo "vctrl $&vk V: $&qc1 fC a cycle"
if abs(qc1) > worst
  let worst = abs(qc1)
end
let q2 = -1e30
meas tran q2 integ i(vct2) from=134.5n to=164.5n
if q2 < -1e29
  echo "pumpq: no charge figure on channel 2"
  quit 1
end
let qc2 = q2/3*1e15
let vk = v(vc2)[0]
echo "vctrl $&vk V: $&qc2 fC a cycle"
if abs(qc2) > worst
  let worst = abs(qc2)
end
let q3 = -1e30
meas tran q3 integ i(vct3) from=134.5n to=164.5n
if q3 < -1e29
  echo "pumpq: no charge figure on channel 3"
  quit 1
end
let qc3 = q3/3*1e15
let vk = v(vc3)[0]
echo "vctrl $&vk V: $&qc3 fC a cycle"
if abs(qc3) > worst
  let worst = abs(qc3)
end
let q4 = -1e30
meas tran q4 integ i(vct4) from=134.5n to=164.5n
if q4 < -1e29
  echo "pumpq: no charge figure on channel 4"
  quit 1
end
let qc4 = q4/3*1e15
let vk = v(vc4)[0]
echo "vctrl $&vk V: $&qc4 fC a cycle"
if abs(qc4) > worst
  let worst = abs(qc4)
end
echo "pump_net_fc = $&worst"
.endc
.end
