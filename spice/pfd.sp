* pfd: phase-frequency detector of kit logic cells (sky130_fd_sc_hd), 100 MHz reference.
*
* ref and fb are CMOS inputs. Each passes two kit inverters (input isolation, sharp edges) and
* clocks a dfrtp_1 with D tied high. When both flip-flops are set, their NAND, delayed by a
* clkdlybuf4s18_1 (about 150 ps at tt), clears both: up and dn are then both high for a short,
* minimum reset pulse every cycle, so the detector has no dead zone. up is high while ref leads
* (raises vctrl through the cp), dn while fb leads.
*
* Outputs for the cp's current-steering switches come in complementary pairs. up/dn take two
* inverters from the flip-flop, upb/dnb one (inv_2); a pair of cross-coupled inv_1 on each pair
* pulls the two crossings together, so that the pump's two steering switches change nearly at the
* same time (skew figures: benches/pfd.sp).
*
* late: the edge-error pulse x = up XOR dn (from the flip-flop outputs) is caught by its own copy
* delayed by tau (clkdlybuf4s15_1 + buf_1): the catch flop is clocked by the delayed copy and
* samples x, so it is set only if the error pulse outlasts the delay (threshold ~0.25 ns at tt, both
* signs, set-up included). The output flop samples the catch flop ~0.3 ns (two clkdlybuf4s18_1)
* after both state flops are set, which covers the catch flop's clock-to-Q; that same delayed edge
* then clears the catch flop. `late` thus holds one cycle's verdict until the next cycle's.
* Figures at tt from benches/pfd.sp: reset pulse ~0.47 ns, up/upb and dn/dnb crossings within ~56 ps.
*
* Wire loads: cw* = 1 fF + 0.5 fF a fan-out (local nets, schematic estimate).
* Ports: vdd vss ref fb up upb dn dnb late

.subckt pfd vdd vss ref fb up upb dn dnb late

* ---- input inverters: isolate the pfd from the reference pad/divider, square the edges
xir1 ref   vss vss vdd vdd refb  sky130_fd_sc_hd__inv_1
xir2 refb  vss vss vdd vdd refck sky130_fd_sc_hd__inv_2
xif1 fb    vss vss vdd vdd fbb   sky130_fd_sc_hd__inv_1
xif2 fbb   vss vss vdd vdd fbck  sky130_fd_sc_hd__inv_2

* ---- the two state flip-flops, D tied high, cleared together by rstb
xffu refck vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fbck  vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* ---- reset: NAND of both states, delayed about 150 ps (no dead zone: both outputs reach full
* swing before the clear), straight into the active-low clears
xrn  qu qd vss vss vdd vdd rn   sky130_fd_sc_hd__nand2_1
xrd  rn    vss vss vdd vdd rstb sky130_fd_sc_hd__clkdlybuf4s18_1

* ---- output drivers, complementary and matched for the cp switches
xun1 qu   vss vss vdd vdd qun  sky130_fd_sc_hd__inv_1
xun2 qun  vss vss vdd vdd up   sky130_fd_sc_hd__inv_2
xub  qu   vss vss vdd vdd upb  sky130_fd_sc_hd__inv_2
xuk1 up   vss vss vdd vdd upb  sky130_fd_sc_hd__inv_1
xuk2 upb  vss vss vdd vdd up   sky130_fd_sc_hd__inv_1
xdn1 qd   vss vss vdd vdd qdn  sky130_fd_sc_hd__inv_1
xdn2 qdn  vss vss vdd vdd dn   sky130_fd_sc_hd__inv_2
xdb  qd   vss vss vdd vdd dnb  sky130_fd_sc_hd__inv_2
xdk1 dn   vss vss vdd vdd dnb  sky130_fd_sc_hd__inv_1
xdk2 dnb  vss vss vdd vdd dn   sky130_fd_sc_hd__inv_1

* ---- late detector: error pulse, its copy delayed by tau, catch flop, output flop
xlx  qu qd vss vss vdd vdd x    sky130_fd_sc_hd__xor2_1
xld1 x     vss vss vdd vdd xd1  sky130_fd_sc_hd__clkdlybuf4s15_1
xld2 xd1   vss vss vdd vdd xd   sky130_fd_sc_hd__buf_1
xlc  xd x clrc vss vss vdd vdd caught sky130_fd_sc_hd__dfrtp_1
xla  rn    vss vss vdd vdd both  sky130_fd_sc_hd__inv_1
xls1 both  vss vss vdd vdd both1 sky130_fd_sc_hd__clkdlybuf4s18_1
xls2 both1 vss vss vdd vdd bothd sky130_fd_sc_hd__clkdlybuf4s18_1
xlo  bothd caught vdd vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1
xlr  bothd vss vss vdd vdd clrc  sky130_fd_sc_hd__inv_1

* ---- wire loads (1 fF + 0.5 fF a fan-out)
cwrefb  refb  vss 1.5f
cwrefck refck vss 1.5f
cwfbb   fbb   vss 1.5f
cwfbck  fbck  vss 1.5f
cwqu    qu    vss 3f
cwqd    qd    vss 3f
cwrn    rn    vss 2f
cwrstb  rstb  vss 2.5f
cwqun   qun   vss 1.5f
cwqdn   qdn   vss 1.5f
cwup    up    vss 2f
cwupb   upb   vss 2f
cwdn    dn    vss 2f
cwdnb   dnb   vss 2f
cwx     x     vss 2f
cwxd1   xd1   vss 1.5f
cwxd    xd    vss 1.5f
cwcau   caught vss 1.5f
cwboth  both  vss 1.5f
cwboth1 both1 vss 1.5f
cwbothd bothd vss 2f
cwclrc  clrc  vss 1.5f
.ends pfd
