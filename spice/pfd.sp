* pfd: phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb late

* input squaring
xir1 ref   vss vss vdd vdd refb  sky130_fd_sc_hd__inv_1
xir2 refb  vss vss vdd vdd refck sky130_fd_sc_hd__inv_2
xif1 fb    vss vss vdd vdd fbb   sky130_fd_sc_hd__inv_1
xif2 fbb   vss vss vdd vdd fbck  sky130_fd_sc_hd__inv_2

* state flip-flops
xffu refck vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fbck  vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset, delayed ~150 ps so both outputs reach full swing (no dead zone)
xrn  qu qd vss vss vdd vdd rn   sky130_fd_sc_hd__nand2_1
xrd  rn    vss vss vdd vdd rstb sky130_fd_sc_hd__clkdlybuf4s18_1

* out-switch gates
* The PMOS gate takes an odd number of inversions from its flop and the NMOS gate an even number,
* so the paths cannot hold the same count of stages. They are matched on what reaches vctrl instead:
* the widths of up and dn, and the two pairs' dummy turn-off, each within a few ps.
xub  qu    vss vss vdd vdd upb  sky130_fd_sc_hd__inv_2    $ one inv_2 on each flop: equal loads on qu and qd
xdn1 qd    vss vss vdd vdd qdn  sky130_fd_sc_hd__inv_2
xdn2 qdn   vss vss vdd vdd dn   sky130_fd_sc_hd__inv_4    $ inv_4: with inv_2 the slow rise into the cp's nand2_2 cut dn 20 ps short of qd

* dummy-switch gates: each the out gate through three inverters (~100 ps later). Each steering
* pair then turns its out switch on before the dummy turns off, and off before the dummy turns
* on, so the charge of the pair's common node goes to dum and never to vctrl. With the two gates
* crossing together the NMOS common node dipped ~0.3 V at every dn turn-on and refilled from
* vctrl: -11 fC a cycle, a 107 ps static phase offset (doc/notes/loop-static-phase-offset.md).
* Each pair's current reaches vctrl in full only once its dummy is off, so the PMOS dummy must turn
* off with the NMOS one: the cp's nor2_2 and inv_8 turn upg ~45 ps later than its nand2_2 and inv_4
* turn dnbg (tt), and the last two stages of up are inv_4 to make that up (doc/notes/pfd-path-match.md).
xua0 upb   vss vss vdd vdd ua0  sky130_fd_sc_hd__inv_2
xua1 ua0   vss vss vdd vdd ua1  sky130_fd_sc_hd__inv_4    $ inv_4 with xua2: up as wide as dn, PMOS dummy off with the NMOS one
xua2 ua1   vss vss vdd vdd up   sky130_fd_sc_hd__inv_4
xda0 dn    vss vss vdd vdd da0  sky130_fd_sc_hd__inv_2
xda1 da0   vss vss vdd vdd da1  sky130_fd_sc_hd__inv_2
xda2 da1   vss vss vdd vdd dnb  sky130_fd_sc_hd__inv_2

* late: the error pulse x = qu xor qd caught by its own copy delayed by tau (~0.25 ns at tt)
xlx  qu qd vss vss vdd vdd x    sky130_fd_sc_hd__xor2_1
xld1 x     vss vss vdd vdd xd1  sky130_fd_sc_hd__clkdlybuf4s15_1
xld2 xd1   vss vss vdd vdd xd   sky130_fd_sc_hd__buf_1
xlc  xd x clrc vss vss vdd vdd caught sky130_fd_sc_hd__dfrtp_1

* late output flop: samples the catch flop ~0.3 ns after both states are set, then clears it
xla  rn    vss vss vdd vdd both  sky130_fd_sc_hd__inv_1
xls1 both  vss vss vdd vdd both1 sky130_fd_sc_hd__clkdlybuf4s18_1
xls2 both1 vss vss vdd vdd bothd sky130_fd_sc_hd__clkdlybuf4s18_1
xlo  bothd caught vdd vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1
xlr  bothd vss vss vdd vdd clrc  sky130_fd_sc_hd__inv_1

* wire loads (1 fF + 0.5 fF a fan-out)
cwrefb  refb  vss 1.5f
cwrefck refck vss 1.5f
cwfbb   fbb   vss 1.5f
cwfbck  fbck  vss 1.5f
cwqu    qu    vss 3f
cwqd    qd    vss 3f
cwrn    rn    vss 2f
cwrstb  rstb  vss 2.5f
cwqdn   qdn   vss 1.5f
cwup    up    vss 1.5f
cwupb   upb   vss 2f
cwdn    dn    vss 2f
cwdnb   dnb   vss 1.5f
cwua0   ua0   vss 1.5f
cwua1   ua1   vss 1.5f
cwda0   da0   vss 1.5f
cwda1   da1   vss 1.5f
cwx     x     vss 2f
cwxd1   xd1   vss 1.5f
cwxd    xd    vss 1.5f
cwcau   caught vss 1.5f
cwboth  both  vss 1.5f
cwboth1 both1 vss 1.5f
cwbothd bothd vss 2f
cwclrc  clrc  vss 1.5f
.ends pfd
