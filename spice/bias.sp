* Bias reference

.subckt bias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int

* en inverter: minimum size, switches only at power-up
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core NMOS: W/L = 4 puts 10 uA in moderate inversion (VGS ~ 0.67 V); L = 4 um for matching with
* the output mirrors and low lambda
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* K = 4: four units of mn1; delta VGS across r1 sets the current
xmn2 p1 n1 nr vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* r1 ~ 6.8 kohm at tt (high_po, 0.35 um wide, 6 um long): sets I = 10 uA
xr1 nr vss vss sky130_fd_pr__res_high_po_0p35 l=6.0
* core PMOS mirror: W/L = 16 keeps VSG ~ 1.1 V, leaving mn2 in saturation at vdd = 1.71 V
xmp3 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* core wire loads (local nets: 1 fF + 0.5 fF a fan-out)
cwn1 n1 vss 4.5f
cwp1 p1 vss 2.5f
cwnr nr vss 1.5f

* disable: minimum switches, off in operation
xmoffp p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up: msp is a weak pull-up (0.42/16, < 1 uA); msn (lvt, so it wins at n1 ~ 0.65 V at every
* corner) holds su low once the core runs; mst injects ~ tens of uA into the PMOS gates when su is high
xmsp su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn su n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst p1 su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwsu su vss 2f

* outputs: copies of mn1 (1:1, 10 uA each), L = 4 um for output resistance
xmo1 ib_cp n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo2 ib_v2i n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3 ib_div n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo4 ib_gil n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo5 ib_int n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
