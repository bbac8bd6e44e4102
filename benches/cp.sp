* cp bench: Icp up and down over the control window, their mismatch, the acquisition current, and the pump off (en low)
*
* One bias block feeds three pumps from three of its equal outputs: xup has up on (dn off), xdn
* has dn on (up off), xoff has en low with both switches on; the other two outputs sink into kit
* PMOS diodes as their blocks' inputs would. up/dn/en are static bench levels; each pump's vctrl is
* forced by a bench source (vvc, and two copies of it) swept over 0.4 V ... vdd - 0.4 V in 21
* points, at the run's temperature and then at -40 and 125 C (one session). Each sweep runs with
* lock high (the locked pump, ten fingers) and again with lock low (acquisition, three fingers).
* Figures (worst over the window and the three temperatures):
*   cp_mismatch_pct   max |Iup - Idn| / ((Iup + Idn) / 2) with lock high, %
*   cp_ratio_pct      max |I / (25 x reference) - 1| over Iup and Idn with lock high: the pump's
*                     own accuracy, %
*   cp_current_pct    max |I - 250 uA| / 250 uA over Iup and Idn with lock high at the run's own
*                     temperature (the real bias current included), %
*   cp_acq_ratio      I with lock low over I with lock high at vdd/2, the one of Iup and Idn
*                     and of the three temperatures furthest from 0.30
*   cp_off_na         max |I(vctrl)| of the pump with en low, lock high or low, nA

vdd vdd 0 {vdd}
* bench ammeters vib1/vib2 read the reference current each pump takes from the bias
xb vdd 0 vdd ib1 ib2 ib3 ib4 ib5 bias
xl4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwib1 ib1 0 5f
cwib2 ib2 0 5f
cwib3 ib3 0 5f
vh hi 0 {vdd}
vl lo 0 0
* vctrl of each pump: a bench source and two copies of it
vvc vcu 0 0.9
evd vcd 0 vcu 0 1
evo vco 0 vcu 0 1
* lock of the three pumps: high, then low for the second sweep at each temperature
vlk lk 0 {vdd}
*    vdd vss en ib  up upb dn dnb vctrl lock
vib1 ib1 ib1m 0
xup  vdd 0  hi ib1m hi lo  lo hi  vcu   lk cp
vib2 ib2 ib2m 0
xdn  vdd 0  hi ib2m lo hi  hi lo  vcd   lk cp
xoff vdd 0  lo ib3 hi lo  hi lo  vco   lk cp

.control
op
let vdd_v = v(vdd)
set vdds = "$&vdd_v"
let lo_v = 0.4
let hi_v = v(vdd) - 0.4
let st_v = (hi_v - lo_v) / 20
set lo = "$&lo_v"
set hi = "$&hi_v"
set st = "$&st_v"
set worstmm = 0
set worstratio = 0
set devown = -1
set worstoff = 0
set acqratio = 0.3
set acqdev = -1
set nrun = 0
* 999 stands for the run's own temperature, as set for the corner
foreach t 999 -40 125
  if $t < 900
    option temp = $t
  end
  destroy all
  let n = 0
  dc vvc $lo $hi $st
  let iup = i(vvc)
  let idn = -i(evd)
  let mm = vecmax(200 * abs(iup - idn) / (iup + idn))
  let ru = vecmax(abs(iup / (-25 * i(vib1)) - 1) * 100)
  let rd = vecmax(abs(idn / (-25 * i(vib2)) - 1) * 100)
  let du = vecmax(abs(iup - 250u) / 250u * 100)
  let dd = vecmax(abs(idn - 250u) / 250u * 100)
  let r0 = -i(vib1)[10] * 1e6
  let off = vecmax(abs(i(evo))) * 1e9
  let n = length(iup)
  if n < 21
    echo "error: the sweep at $t did not finish"
    quit 1
  end
  let u0 = iup[0] * 1e6
  let u1 = iup[10] * 1e6
  let u2 = iup[20] * 1e6
  let d0 = idn[0] * 1e6
  let d1 = idn[10] * 1e6
  let d2 = idn[20] * 1e6
  echo "note: T $t C: Iup $&u0 $&u1 $&u2 uA, Idn $&d0 $&d1 $&d2 uA (window low, middle, high); reference $&r0 uA"
  if mm > $worstmm
    set worstmm = "$&mm"
  end
  if ru > $worstratio
    set worstratio = "$&ru"
  end
  if rd > $worstratio
    set worstratio = "$&rd"
  end
  if $t > 900
    set devown = "$&du"
    if dd > du
      set devown = "$&dd"
    end
  end
  if off > $worstoff
    set worstoff = "$&off"
  end
  set nrun = "$&n"
  set uhigh = "$&u1"
  set dhigh = "$&d1"

  * sweep again with lock low: three fingers
  alter vlk dc = 0
  destroy all
  let n = 0
  dc vvc $lo $hi $st
  let iup = i(vvc)
  let idn = -i(evd)
  let n = length(iup)
  if n < 21
    echo "error: the sweep at $t with lock low did not finish"
    quit 1
  end
  let u0 = iup[0] * 1e6
  let u1 = iup[10] * 1e6
  let u2 = iup[20] * 1e6
  let d0 = idn[0] * 1e6
  let d1 = idn[10] * 1e6
  let d2 = idn[20] * 1e6
  let mm = vecmax(200 * abs(iup - idn) / (iup + idn))
  echo "note: T $t C, lock low: Iup $&u0 $&u1 $&u2 uA, Idn $&d0 $&d1 $&d2 uA (window low, middle, high); mismatch $&mm %"
  let rup = u1 / $uhigh
  let rdn = d1 / $dhigh
  echo "note: T $t C: acquisition ratio at vdd/2 up $&rup, down $&rdn"
  let dev = abs(rup - 0.3)
  if dev > $acqdev
    set acqdev = "$&dev"
    set acqratio = "$&rup"
  end
  let dev = abs(rdn - 0.3)
  if dev > $acqdev
    set acqdev = "$&dev"
    set acqratio = "$&rdn"
  end
  let off = vecmax(abs(i(evo))) * 1e9
  if off > $worstoff
    set worstoff = "$&off"
  end
  alter vlk dc = $vdds
end
echo "cp_mismatch_pct = $worstmm"
echo "cp_ratio_pct = $worstratio"
echo "cp_current_pct = $devown"
if $acqdev < 0
  echo "error: no acquisition ratio was measured"
  quit 1
end
echo "cp_acq_ratio = $acqratio"
echo "cp_off_na = $worstoff"
.endc
.end
