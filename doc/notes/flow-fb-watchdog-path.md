# flow: the watchdog's fb path missed setup at the slow corner

**Seen.** The first flow run constrained `fb` at 3.3 ns (300 MHz, the schematic ring's 1.5 GHz top at the
ff_rchigh crossing of the earlier crossings record, divided by 5). The routed logic missed setup by 0.22 ns at the slow corner
(ss, 1.60 V, −40 °C, 5 % derate). The failing path ran from the watchdog's `quiet` counter
through its increment, hold and compare to `ref_stopped`, with 0.83 ns of clock-to-output in the
first flip-flop. The flow's repair after the clock tree and after global routing resized gates
but left 0.23 ns and then 0.46 ns of it. The fast corner met the same 3.3 ns with 2.1 ns to spare.

**Cause.** The constraint paired the fastest ring of any corner with the slowest logic. The ring
and the logic share a die, so a fast ring comes with fast transistors. The extracted ring's top
is 1315 MHz at ff, and 1237 MHz at the ff_rchigh crossing.

**Fix.** `fb` is constrained at 3.8 ns (263 MHz, the ring's top at ff divided by N = 5) at both
corners, and the crossings are bounded by the same period. That run met setup by 0.03 ns at the
slow corner on the same path, so the flow's setup repair margin (`SETUP_SLACK_MARGIN`) was raised
from 0.05 to 0.2 ns. The repair then upsized the path and the routed logic met setup by 0.106 ns
at the slow corner. The derate and the reference clock are unchanged.
