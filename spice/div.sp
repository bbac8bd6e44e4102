* Avequad feedback divider

* ---------------------------------------------------------------------------------------------
* div_bias: en inverter, ib PMOS diode, NMOS bias line vbn (20 uA diode, W = 4, L = 0.5).
.subckt div_bias vdd vss en ib vbn enb
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en inverter, static: minimum size
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ en inverter pull-up, 2x for balance
xmsw vp enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ supply switch of the mirror: 30 uA at < 10 mV drop
xmpd ib ib vp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA sink, L = 1 for matching
xmpm vbn ib vp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x mirror: 20 uA into the NMOS diode
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS diode, unit of every tail: 20 uA per W = 4, L = 0.5 (Vov near 0.1 V: tails saturate at 0.2 V, ss)
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en low: tails off
.ends div_bias

* ---------------------------------------------------------------------------------------------
* div_lat: CML D latch, 60 uA, transparent while cp > cn; q = d. Loads to top (vdd: H level;
* a shift resistor in the parent: M level). Swing 60 uA x 6.7 kOhm = 0.4 V.
.subckt div_lat top dp dn cp cn qp qn vbn vss
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail 60 uA = 3 x the 20 uA diode unit; saturated down to 0.2 V
xmc1 st cp t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock, track side: lvt for speed, steers 60 uA fully at 0.55 V swing
xmc2 sh cn t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock, hold side
xmd1 qn dp st vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair: gm x R > 3, small enough to keep the input load low
xmd2 qp dn st vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair
xmx1 qn qp sh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pair: loop gain > 2 at 60 uA, smallest that holds at ss
xmx2 qp qn sh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pair
xrl1 top qp vss sky130_fd_pr__res_high_po_0p35 l=6.1 $ 6.7 kOhm load: 0.4 V swing at 60 uA
xrl2 top qn vss sky130_fd_pr__res_high_po_0p35 l=6.1 $ 6.7 kOhm load
.ends div_lat

* ---------------------------------------------------------------------------------------------
* div_mlat: CML mux latch, 60 uA, transparent while cp > cn; q = s ? a : b. s at M level,
* a and b at H level or static CMOS levels (a constant: the pair is then a switch).
.subckt div_mlat top sp sn ap an bp bn cp cn qp qn vbn vss
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail 60 uA = 3 x the 20 uA diode unit
xmc1 st cp t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock, track side
xmc2 sh cn t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock, hold side
xms1 sa sp st vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ select pair: lvt, switches 60 uA at 0.4 V swing
xms2 sb sn st vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ select pair
xma1 qn ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair a (s = 1)
xma2 qp an sa vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair a
xmb1 qn bp sb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair b (s = 0)
xmb2 qp bn sb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair b
xmx1 qn qp sh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pair: loop gain > 2 at 60 uA
xmx2 qp qn sh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pair
xrl1 top qp vss sky130_fd_pr__res_high_po_0p35 l=6.1 $ 6.7 kOhm load: 0.4 V swing at 60 uA
xrl2 top qn vss sky130_fd_pr__res_high_po_0p35 l=6.1 $ 6.7 kOhm load
.ends div_mlat

* ---------------------------------------------------------------------------------------------
* div_and: CML AND gate, 50 uA, q = s & d; s at M level, d at H level.
.subckt div_and top sp sn dp dn qp qn vbn vss
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail 50 uA = 2.5 x the diode unit: light load (two select pairs)
xms1 sd sp t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ select pair
xms2 qp sn t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ s = 0: pulls qp low, q = 0
xmd1 qn dp sd vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair (s = 1: q = d)
xmd2 qp dn sd vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ data pair
xrl1 top qp vss sky130_fd_pr__res_high_po_0p35 l=7.3 $ 8 kOhm load: 0.4 V swing at 50 uA
xrl2 top qn vss sky130_fd_pr__res_high_po_0p35 l=7.3 $ 8 kOhm load
.ends div_and

* ---------------------------------------------------------------------------------------------
* div_ckin: the clock-input pair on the ring tap (near rail to rail), 50 uA. Output at L level
* (shift resistor in the parent) for the clock buffer. Shared by div and div_dummy.
.subckt div_ckin top ckp ckn op on vbn vss
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail 50 uA = 2.5 x the diode unit
xmi1 on ckp t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair: rail-to-rail input switches it fully; W = 1 keeps the ring tap load near 2 fF
xmi2 op ckn t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
xrl1 top op vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kOhm load: 0.55 V swing at 50 uA
xrl2 top on vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kOhm load
.ends div_ckin

* ---------------------------------------------------------------------------------------------
.subckt div vdd vss en ib ckp ckn ld0 ld1 ld2 fb
xbias vdd vss en ib vbn enb div_bias

* clock: input pair (L level) -> CML clock buffer, 200 uA, driving the 11 latch clock pairs
xckin ckt ckp ckn k1p k1n vbn vss div_ckin
xrsk1 vdd ckt vss sky130_fd_pr__res_high_po_0p35 l=8.3 $ 9 kOhm: input-pair output high at vdd - 0.45 V, keeps the buffer tail above 0.25 V at ss
cwk1p k1p vss 1.5f
cwk1n k1n vss 1.5f
xmkt kt vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ clock buffer tail 200 uA = 10 x the diode unit
xmk1 ckn2 k1p kt vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ buffer pair: switches 200 uA at 0.55 V input swing
xmk2 ckp2 k1n kt vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ buffer pair
xrk1 ckb ckp2 vss sky130_fd_pr__res_high_po_0p35 l=2.5 $ 2.75 kOhm load: 0.55 V swing at 200 uA, tau near 100 ps on the 11 clock pairs
xrk2 ckb ckn2 vss sky130_fd_pr__res_high_po_0p35 l=2.5 $ 2.75 kOhm load
xrskb vdd ckb vss sky130_fd_pr__res_high_po_0p69 l=4.6 $ 2.5 kOhm (0.69 wide for 200 uA): clock high at vdd - 0.5 V (L level)
cwckp ckp2 vss 6.5f
cwckn ckn2 vss 6.5f

* static load decode: (A, B) loaded with Johnson(ld[1:0]): ja = ld1 ^ ld0, jb = ~ld1
xdx ld1 ld0 vss vss vdd vdd jap sky130_fd_sc_hd__xor2_1
xdxn ld1 ld0 vss vss vdd vdd jan sky130_fd_sc_hd__xnor2_1
xdi ld1 vss vss vdd vdd jbp sky130_fd_sc_hd__inv_1

* A: master A' = F ? ja : ~B, slave A (H) and slave copy A2 (M, for the gate selects)
xam vdd fmp fmn jap jan bn bp ckn2 ckp2 amp amn vbn vss div_mlat
xas vdd amp amn ckp2 ckn2 ap an vbn vss div_lat
xrsa2 vdd a2t vss sky130_fd_pr__res_high_po_0p35 l=4.6 $ 5 kOhm shift (0.3 V at 60 uA): A2 at M level
xa2s a2t amp amn ckp2 ckn2 a2p a2n vbn vss div_lat
* B: master B' = F ? jb : A
xbm vdd fmp fmn jbp ld1 ap an ckn2 ckp2 bmp bmn vbn vss div_mlat
xbs vdd bmp bmn ckp2 ckn2 bp bn vbn vss div_lat
* gates: Y = A & B (state before terminal count), Z = ~A & B (low bits 0), both at M level
xrsy vdd yt vss sky130_fd_pr__res_high_po_0p35 l=5.5 $ 6 kOhm shift (0.3 V at 50 uA): Y at M level
xgy yt a2p a2n bp bn yp yn vbn vss div_and
xrsz vdd zt vss sky130_fd_pr__res_high_po_0p35 l=5.5 $ 6 kOhm shift (0.3 V at 50 uA): Z at M level
xgz zt a2n a2p bp bn zp zn vbn vss div_and
* P: master P' = Z ? ~P : P
xpm vdd zp zn pn pp pp pn ckn2 ckp2 pmp pmn vbn vss div_mlat
xps vdd pmp pmn ckp2 ckn2 pp pn vbn vss div_lat
* F: master F' = Y ? ~P : 0, slave at M level (selects of the A and B masters)
xfm vdd yp yn pn pp vss vdd ckn2 ckp2 fmmp fmmn vbn vss div_mlat
xrsf vdd ft vss sky130_fd_pr__res_high_po_0p35 l=4.6 $ 5 kOhm shift (0.3 V at 60 uA): F at M level
xfs ft fmmp fmmn ckp2 ckn2 fmp fmn vbn vss div_lat
* R: retiming flop, R' = F
xrm vdd fmp fmn ckn2 ckp2 rmp rmn vbn vss div_lat
xrs vdd rmp rmn ckp2 ckn2 rp rn vbn vss div_lat

* CML-to-CMOS: NMOS pair (40 uA) into two PMOS diodes; the diode of the R = 1 side is copied
* straight onto oo (pull-up), the other through an NMOS mirror (pull-down), so oo swings rail to
* rail (a pair with one mirror load stops at its tail node, about 0.7 V: doc/notes/div-output-swing.md).
* Kit inverters then drive fb.
xmot ot vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 40 uA = 2 x the diode unit
xmo1 od1 rp ot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair on R (H level): od1 carries the 40 uA while R = 1
xmo2 od2 rn ot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair: od2 carries it while R = 0
xmd1 od1 od1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode: 40 uA at |Vgs| near 0.9 V, two small gates keep it fast
xmd2 od2 od2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode
xmu oo od1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up copy, 40 uA while R = 1: oo to vdd
xmc od3 od2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the R = 0 side into the NMOS mirror
xmn3 od3 od3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS diode, 40 uA
xmdn oo od3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down copy, 40 uA while R = 0: oo to vss
xmoe oo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en low: holds oo high (no floating inverter input)
cwod1 od1 vss 2f
cwod2 od2 vss 2f
cwod3 od3 vss 2f
cwoo oo vss 1.5f
xoi1 oo vss vss vdd vdd ob sky130_fd_sc_hd__inv_1
cwob ob vss 1.5f
xoi2 ob vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* wire loads of the counter nets (1 fF + 0.5 fF a fan-out)
cwamp amp vss 2f
cwamn amn vss 2f
cwap ap vss 1.5f
cwan an vss 1.5f
cwa2p a2p vss 2f
cwa2n a2n vss 2f
cwbp bp vss 2.5f
cwbn bn vss 2.5f
cwbmp bmp vss 1.5f
cwbmn bmn vss 1.5f
cwyp yp vss 1.5f
cwyn yn vss 1.5f
cwzp zp vss 1.5f
cwzn zn vss 1.5f
cwpp pp vss 2.5f
cwpn pn vss 2.5f
cwpmp pmp vss 1.5f
cwpmn pmn vss 1.5f
cwfmmp fmmp vss 1.5f
cwfmmn fmmn vss 1.5f
cwfmp fmp vss 2.5f
cwfmn fmn vss 2.5f
cwrmp rmp vss 1.5f
cwrmn rmn vss 1.5f
cwrp rp vss 1.5f
cwrn rn vss 1.5f
.ends div

* ---------------------------------------------------------------------------------------------
* div_dummy: the clock-input pair of div, biased like it, so the ring tap o135 sees the load
* that o45 sees. Its ib is the same net as div's ib (div's PMOS diode): the dummy only taps that
* diode with a 1:1 PMOS mirror into its own NMOS diode (10 uA, W = 0.5: the current density of
* div's diode). Its outputs carry the gate load of the div clock buffer (two unbiased W = 6
* devices) so that the Miller part of the input load matches too. 50 + 10 uA: 0.12 mW at tt (bench).
.subckt div_dummy vdd vss en ib ckp ckn
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en inverter, static: minimum size
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ en inverter pull-up
xmsw vp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supply switch: same few-mV drop as div's switch at 10 uA
xmpm vbn ib vp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 tap of div's ib diode: 10 uA
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode at div's density (20 uA per W = 4, L = 0.5)
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en low: tail off
xckin ckt ckp ckn k1p k1n vbn vss div_ckin
xrsk1 vdd ckt vss sky130_fd_pr__res_high_po_0p35 l=8.3 $ as in div
cwk1p k1p vss 1.5f
cwk1n k1n vss 1.5f
xmk1 vss k1p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate load of the div clock buffer pair
xmk2 vss k1n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate load of the div clock buffer pair
.ends div_dummy
