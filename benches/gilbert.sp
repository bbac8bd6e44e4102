gilbert block bench: detector output current against I-to-Q phase at 800 MHz, null and slope
* Avequad. Cells: bias, gilbert, integ (en low: its loads and common-mode feedback hold the
* detector's outputs, the reset switch carries the differential current, which the two 0 V
* sources measure). I and Q come from pulse sources (60 ps edges) through 100 ohm into kit
* inverters, two a side, each tap side loaded with a ring node's 10 fF wire estimate.
* Q lags I by phi = 80 ... 100 degrees in 5-degree steps; phi is measured at the detector's
* pins (differential crossings), not taken from the sources. Each step runs 16 cycles from its
* operating point and averages cycles 8 to 16 (the difference current settles within 7).
* Prints:
*   null_deg    phase (minus 90) where Ioutn - Ioutp crosses zero (linear fit over the sweep)
*   kpd_ua_deg  d(Ioutn - Ioutp)/dphi in uA a degree (positive: outn sinks more as Q lags more)
*   gil_ua      average of Ioutp + Ioutn (the tails' total) at phi = 90

.param per = 1.25n
.param phi = 90
.param tr = 60p

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vqen qen 0 0

* reference currents from the real bias block (bias_en high)
xbias vdd vss en nc_cp nc_v2i nc_div ibg ibi bias

* I = (ip, in), Q = (qp, qn): complementary pulse pairs, Q delayed by phi
vsip sip 0 pulse(0 {vdd} {per/4} {tr} {tr} {per/2-tr} {per})
vsin sin 0 pulse({vdd} 0 {per/4} {tr} {tr} {per/2-tr} {per})
vsqp sqp 0 pulse(0 {vdd} {per/4+per*phi/360} {tr} {tr} {per/2-tr} {per})
vsqn sqn 0 pulse({vdd} 0 {per/4+per*phi/360} {tr} {tr} {per/2-tr} {per})
rsip sip aip 100
rsin sin ain 100
rsqp sqp aqp 100
rsqn sqn aqn 100
xi1 aip vss vss vdd vdd bip sky130_fd_sc_hd__inv_1
xi2 bip vss vss vdd vdd ip sky130_fd_sc_hd__inv_2
xi3 ain vss vss vdd vdd bin sky130_fd_sc_hd__inv_1
xi4 bin vss vss vdd vdd in sky130_fd_sc_hd__inv_2
xi5 aqp vss vss vdd vdd bqp sky130_fd_sc_hd__inv_1
xi6 bqp vss vss vdd vdd qp sky130_fd_sc_hd__inv_2
xi7 aqn vss vss vdd vdd bqn sky130_fd_sc_hd__inv_1
xi8 bqn vss vss vdd vdd qn sky130_fd_sc_hd__inv_2
cwip ip 0 10f
cwin in 0 10f
cwqp qp 0 10f
cwqn qn 0 10f

xgil vdd vss en ibg ip in qp qn outp outn gilbert
* ammeters: current sunk by the detector at each output
vmp oip outp 0
vmn oin outn 0
cwop oip 0 5f
cwon oin 0 5f
xint vdd vss qen ibi oip oin itr12 itr34 integ
* integ's trim outputs into diode-connected NMOS, as v2i's current inputs
xl12 itr12 itr12 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl34 itr34 itr34 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap klu
.csparam vhigh={vdd}
.csparam per={per}
.csparam tr={tr}
.csparam pw={per/2-tr}

.control
set wr_singlescale
let npts = 5
let phis = vector(npts)
let dimeas = vector(npts)
let phmeas = vector(npts)
let gsum = vector(npts)
let k = 0
let tbeg = 8*per
let tfin = 16*per
let tstop = tfin + 0.1e-9
while k < npts
  let ph = 80 + 5*k

  * Delay Q with alter, not alterparam: a reset reloads the kit's models
  let tdq = per/4 + per*ph/360
  alter @vsqp[pulse] = [ 0 $&vhigh $&tdq $&tr $&tr $&pw $&per ]
  alter @vsqn[pulse] = [ $&vhigh 0 $&tdq $&tr $&tr $&pw $&per ]
  tran 10p $&tstop

  * preset every result: a failed meas keeps the value it had
  let ipav = 1
  let inav = 1
  let ti = -1
  let tq = -1
  let ti2 = -1
  meas tran ipav avg i(vmp) from=$&tbeg to=$&tfin
  meas tran inav avg i(vmn) from=$&tbeg to=$&tfin
  * I crossing (ip rising through in) inside the window, then the next Q crossing the same way
  meas tran ti when v(ip)=v(in) rise=10
  meas tran tq when v(qp)=v(qn) rise=10
  meas tran ti2 when v(ip)=v(in) rise=11
  if ipav > 0.5 or inav > 0.5 or ti < tbeg or tq <= ti or ti2 <= ti or ti2 > tfin
    echo "gilbert: no currents or no crossings inside the window at phi = $&ph"
    quit 1
  end
  let phmeas[k] = 360*(tq - ti)/(ti2 - ti)
  let dimeas[k] = 1e6*(inav - ipav)
  let gsum[k] = 1e6*(inav + ipav)
  let k = k + 1
end
print phmeas dimeas
* least-squares line di = a + b*phi, null at -a/b
let n = npts
let sx = n*mean(phmeas)
let sy = n*mean(dimeas)
let sxx = n*mean(phmeas*phmeas)
let sxy = n*mean(phmeas*dimeas)
let b = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let a = (sy - b*sx)/n
let null_deg = -a/b - 90
let kpd_ua_deg = b
let gil_ua = gsum[2]
echo "null_deg = $&null_deg"
echo "kpd_ua_deg = $&kpd_ua_deg"
echo "gil_ua = $&gil_ua"
.endc
.end
