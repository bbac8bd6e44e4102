* Bias reference

.subckt bias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int

* en inverter: minimum size, switches only at power-up
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PTAT core: weak-inversion beta multiplier, I1 = n UT ln8 / R1 ~ 1.5 uA
* mn1a W/L = 20: inversion coefficient below 0.3 at 1.5 uA
xmn1a n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* K = 8: eight units of mn1a, 70 mV across R1 at 27 C
xmn2a p1 n1 nr vss sky130_fd_pr__nfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
* R1 ~ 46 kohm, 75 % n-diffusion (1.42e-3/K) in series with high_po (0.51e-3/K): R2/R1 then
* falls by 0.68e-3/K, which takes V0 below PTAT by what the mobility needs
xr1p nr nrn vss sky130_fd_pr__res_high_po_0p35 l=10
xr1n nrn vss vss sky130_fd_pr__res_generic_nd w=1 l=292
* PMOS mirror: W/L = 4 keeps VSG at 1.0 ... 1.2 V, so mn2a and mn1b stay saturated at 1.71 V
xmp3a p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4a n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwn1 n1 vss 4.5f
cwp1 p1 vss 3.5f
cwnr nr vss 1.5f

* gate offset V0 = I1 R2 ~ 0.18 V, a resistor ratio times UT, so free of the resistor corner
* mp5a sources I1 into g1 and mn5a sinks it from g2, so none of it reaches mn2b
xmp5a g1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn5a g2 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* R2 ~ 120 kohm, high_po of the width of R1's poly part
xr2 g1 g2 vss sky130_fd_pr__res_high_po_0p35 l=118
cwg1 g1 vss 1.5f
cwg2 g2 vss 2.5f

* beta core: mn1b (1 unit) at g2 + V0 against mn2b (4 units) at g2, equal currents, so
* I2 = 2 beta V0^2 ~ 1.6 uA; L = 16 um keeps both in strong inversion, where VT cancels
* Make the wide device the diode. With the narrow one as diode the loop gain exceeds 1 and the
* current runs away to the PMOS triode limit.
* Use 2 um fingers on both. Narrower units move VT with the process corner.
xmn1b p2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b g2 g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmp3b p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4b g2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwp2 p2 vss 2.5f

* output reference: six fingers of mp3b give 6 x I2 ~ 10 uA into mno
xmp6b no p2 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32
* mno W/L = 4: moderate inversion (VGS ~ 0.65 V), low saturation voltage at the outputs
xmno no no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwno no vss 6f

* disable: minimum switches, off in operation
xmoffp p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp2 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn2 g2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up: msp is a weak pull-up (0.42/16, < 1 uA); while su is high, mst and mst2 pull the
* PMOS gates of both cores down
* Sense no (0.62 ... 0.72 V in operation). After a slow supply ramp at ss, -40 C, no rises far
* enough to release su with both cores at a few percent of their current, and the outputs stay
* low until msp lifts su and kicks the cores again, several us later. On n1 (0.43 V at ff,
* 1.89 V, 125 C) msn left su at 0.58 V and mst doubled I1. On g1 the kick ended before the beta
* core had started, and the outputs took 15 us to settle.
xmsp su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn su no vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst p1 su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst2 p2 su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwsu su vss 2.5f

* outputs: copies of mno (1:1, 10 uA each), L = 4 um for output resistance
xmo1 ib_cp no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo2 ib_v2i no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3 ib_div no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo4 ib_gil no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo5 ib_int no vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
