* preset bench (design review D2): vctrl and C1 from 0 V and from vdd to vmid = vdd/2
*
* Two copies of the vctrl net, each as in the top netlist: lpf, the cp (en low, as during the band
* search) and v2i (the vctrl load), with a bias block each. Copy a starts with vctrl and the C1
* node at 0 V, copy b at vdd (.ic). preset comes from a bench pulse through 100 Ohm and two kit
* inverters, rising at 20 ns. Each lpf has its own supply source (preset power).
* Figures:
*   preset_cycles      worst time, over both starts and over vctrl and the C1 node, from the preset
*                      edge to the last entry within 5 mV of vdd/2, in 10 ns reference cycles
*   preset_power_mw    lpf supply power with preset high, settled (copy a)
*   preset_off_na      lpf supply current with preset low (copy a, before the edge)

.param tpre=20n
vdd vdd 0 {vdd}
vla vdda 0 {vdd}
vlb vddb 0 {vdd}
* preset: bench pulse, real source impedance and edges, kit inverters
vps ps 0 pulse(0 {vdd} {tpre-0.1n} 80p 80p 10u 20u)
rps ps p0 100
xp0 p0 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_1
xp1 p1 0 0 vdd vdd pre sky130_fd_sc_hd__inv_2
* pfd levels for the pumps: idle (up, dn low); cp_en low
vlo lo 0 0
vhi hi 0 {vdd}
* integ's centre current into each itr input (2 uA, PMOS source in the top netlist)
iia1 vdd ita1 2u
iia2 vdd ita2 2u
iib1 vdd itb1 2u
iib2 vdd itb2 2u

* copy a: from 0 V
xba vdd 0 hi ibcpa ibv2ia ia3 ia4 ia5 bias
xa3 ia3 ia3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4 ia4 ia4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa5 ia5 ia5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpa vdd 0 lo ibcpa lo hi lo hi va cp
xlpa vdda 0 pre va lpf
xv2a vdd 0 hi ibv2ia va ita1 ita2 bpa1 bna1 bpa2 bna2 v2i
cwva va 0 15f

* copy b: from vdd
xbb vdd 0 hi ibcpb ibv2ib ib3 ib4 ib5 bias
xb3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpb vdd 0 lo ibcpb lo hi lo hi vb cp
xlpb vddb 0 pre vb lpf
xv2b vdd 0 hi ibv2ib vb itb1 itb2 bpb1 bnb1 bpb2 bnb2 v2i
cwvb vb 0 15f

.ic v(va)=0 v(xlpa.vc1)=0 v(vb)={vdd} v(xlpb.vc1)={vdd}
.options method=trap
.tran 1n 1.8u

.control
run
let vm = v(vdd)[0] / 2
let ea = abs(v(va) - vm)
let eb = abs(v(vb) - vm)
let ea1 = abs(v(xlpa.vc1) - vm)
let eb1 = abs(v(xlpb.vc1) - vm)
* the nets must end inside the band, else the last entry is not a settling
meas tran fa find ea at=1.79u
meas tran fb find eb at=1.79u
meas tran fa1 find ea1 at=1.79u
meas tran fb1 find eb1 at=1.79u

if fa > 5m or fb > 5m or fa1 > 5m or fb1 > 5m
  echo "error: a preset net ends outside 5 mV of vdd/2"
  quit 1
end
meas tran ta when ea=5m fall=last
meas tran tb when eb=5m fall=last
meas tran ta1 when ea1=5m fall=last
meas tran tb1 when eb1=5m fall=last
let tw = ta
if tb > tw
  let tw = tb
end
if ta1 > tw
  let tw = ta1
end
if tb1 > tw
  let tw = tb1
end
let cyc = (tw - 20n) / 10n
meas tran ion avg i(vla) from=1.5u to=1.79u
meas tran ioff avg i(vla) from=5n to=18n
let pon = -ion * v(vdd)[0] * 1e3
let offn = abs(ioff) * 1e9
let fam = fa * 1e3
let fbm = fb * 1e3
echo "note: final error from 0 V $&fam mV, from vdd $&fbm mV"
echo "preset_cycles = $&cyc"
echo "preset_power_mw = $&pon"
echo "preset_off_na = $&offn"
.endc
.end
