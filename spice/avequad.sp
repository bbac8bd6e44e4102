* Avequad top netlist
* Taps: I = o0 and Q = o90 each carry an outbuf and the gilbert (~15 fF); o45 carries div and
* o135 div_dummy (~3 fF). Each half of the ring holds one heavy and one light tap, so the
* quadrature stays balanced although the four taps' loads differ.
.subckt avequad vdd vss ref b0 b1 b2 b3 ld0 ld1 ld2 bias_en ring_en preset preset_top preset_bottom
+ cp_en quad_en lock clk_i clk_q fb late vctrl

* ---- bias and tuning (bias_en enables every block but the ring, pump and integrator) ----
xbias  vdd vss bias_en ib_cp ib_v2i ib_div ib_gil ib_int bias
xv2i   vdd vss bias_en ib_v2i vctrl itr12 itr34 vbp12 vbn12 vbp34 vbn34 vbps vbns lock v2i

* ---- oscillator: four differential stages, 16 bands ----
xring  vdd vss ring_en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3
+      o0p o0n o45p o45n o90p o90n o135p o135n ring

* ---- main loop: divider, detector, pump, filter ----
xdiv   vdd vss bias_en ib_div o45p o45n ld0 ld1 ld2 fb div
xdum   vdd vss bias_en ib_div o135p o135n div_dummy
xpfd   vdd vss ref fb up upb dn dnb late pfd
xcp    vdd vss cp_en ib_cp up upb dn dnb vctrl lock cp
xlpf   vdd vss preset preset_top preset_bottom vctrl lpf

* ---- quadrature correction: Gilbert detector on I x Q, integrator trims stages 1-2 vs 3-4 ----
xgil   vdd vss bias_en ib_gil o0p o0n o90p o90n gp gn gilbert
xint   vdd vss quad_en ib_int gp gn itr12 itr34 integ

* ---- outputs: I for data, Q for the strobe, each into 50 fF outside ----
xobi   vdd vss o0p o0n clk_i outbuf
xobq   vdd vss o90p o90n clk_q outbuf

* ---- estimated wire loads of the nets between blocks (5 fF each) ----
cw_ibcp   ib_cp   vss 5f
cw_ibv2i  ib_v2i  vss 5f
cw_ibdiv  ib_div  vss 5f
cw_ibgil  ib_gil  vss 5f
cw_ibint  ib_int  vss 5f
cw_vbp12  vbp12   vss 5f
cw_vbn12  vbn12   vss 5f
cw_vbp34  vbp34   vss 5f
cw_vbn34  vbn34   vss 5f
cw_vbps   vbps    vss 5f
cw_vbns   vbns    vss 5f
cw_itr12  itr12   vss 5f
cw_itr34  itr34   vss 5f
cw_o0p    o0p     vss 5f
cw_o0n    o0n     vss 5f
cw_o45p   o45p    vss 5f
cw_o45n   o45n    vss 5f
cw_o90p   o90p    vss 5f
cw_o90n   o90n    vss 5f
cw_o135p  o135p   vss 5f
cw_o135n  o135n   vss 5f
cw_fb     fb      vss 5f
cw_up     up      vss 5f
cw_upb    upb     vss 5f
cw_dn     dn      vss 5f
cw_dnb    dnb     vss 5f
cw_vctrl  vctrl   vss 5f
cw_gp     gp      vss 5f
cw_gn     gn      vss 5f
.ends avequad
