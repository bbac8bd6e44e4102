* buffer bench (development form): two outbufs on I and Q taps from a bench differential source
* kit inverters with unequal rise/fall drive the taps; 50 fF on each pin
.param per=1.25n
vsup vdd 0 {vdd}
vobi vddi 0 {vdd}
vobq vddq 0 {vdd}
vsa sa 0 pulse(0 {vdd} 0 60p 60p {per/2-60p} {per})
vsb sb 0 pulse({vdd} 0 0 60p 60p {per/2-60p} {per})
vsc sc 0 pulse(0 {vdd} {per/4} 60p 60p {per/2-60p} {per})
vsd sd 0 pulse({vdd} 0 {per/4} 60p 60p {per/2-60p} {per})
ra sa sa1 1k
rb sb sb1 1k
rc sc sc1 1k
rd sd sd1 1k
xia sa1 0 0 vdd vdd o0p sky130_fd_sc_hd__inv_1
xib sb1 0 0 vdd vdd o0n sky130_fd_sc_hd__inv_1
xic sc1 0 0 vdd vdd o90p sky130_fd_sc_hd__inv_1
xid sd1 0 0 vdd vdd o90n sky130_fd_sc_hd__inv_1
cla o0p 0 30f
clb o0n 0 30f
clc o90p 0 30f
cld o90n 0 30f
xobi vddi 0 o0p o0n clk_i outbuf
xobq vddq 0 o90p o90n clk_q outbuf
cload_i clk_i 0 50f
cload_q clk_q 0 50f
.options method=trap
.control
foreach f 800e6 500e6
  let per = 1/$f
  alterparam per = $&per
  reset
  let tstop = 40*per
  let tstep = per/100
  tran $&tstep $&tstop
  let t1 = 20*per
  meas tran ir1 WHEN v(clk_i)=0.9 RISE=15
  meas tran ir2 WHEN v(clk_i)=0.9 RISE=35
  meas tran if1 WHEN v(clk_i)=0.9 FALL=1 TD=$&ir1
  meas tran qr1 WHEN v(clk_q)=0.9 RISE=15
  meas tran qr2 WHEN v(clk_q)=0.9 RISE=35
  meas tran qf1 WHEN v(clk_q)=0.9 FALL=1 TD=$&qr1
  let duty_i_pct = 100*(if1-ir1)/((ir2-ir1)/20)
  let duty_q_pct = 100*(qf1-qr1)/((qr2-qr1)/20)
  print duty_i_pct duty_q_pct
end
.endc
.end
