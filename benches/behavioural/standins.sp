* Behavioural stand-ins for loop bring-up. Used by no signoff row: they let the loop close before
* the transistor blocks exist, and each is swapped for its transistors one at a time
* (benches/behavioural/bringup.py). Ports equal the real blocks' where a block is replaced alone.

* ---- oscillator core (stands in for bias + v2i + ring together) ----
* f = fband(code) * (1 + kr*(vctrl - vdd/2)); fband(code) = ffast * step^code (code 0 fastest).
* A quadrature (two-integrator) oscillator, x = cos(theta), y = sin(theta), amplitude held at 1;
* the taps are cos(theta - k*45 deg), squashed to near-rail differential levels; en low holds
* x = 1 (o0p high), the start kick.
.subckt osc_beh vdd vss en vctrl b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n
+ ffast=1.1e9 step=0.945 kr=0.3
bcode code vss v = (v(b0)>0.9?1:0) + (v(b1)>0.9?2:0) + (v(b2)>0.9?4:0) + (v(b3)>0.9?8:0)
bw w vss v = '2*3.14159265e-9*ffast*pow(step, v(code))*(1 + kr*(v(vctrl) - 0.9))'
gx vss x cur = '1e9*(-v(w)*v(y) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) + 5e9*(1 - tanh(10*(v(en) - 0.9)))*(1 - v(x))'
gy vss y cur = '1e9*( v(w)*v(x) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(y)) - 5e9*(1 - tanh(10*(v(en) - 0.9)))*v(y)'
cx x vss 1
cy y vss 1
rx x vss 1e12
ry y vss 1e12
bo0p   o0p   vss v = '0.9 + 0.9*tanh(4*v(x))'
bo0n   o0n   vss v = '0.9 - 0.9*tanh(4*v(x))'
bo45p  o45p  vss v = '0.9 + 0.9*tanh(4*0.7071*(v(x) + v(y)))'
bo45n  o45n  vss v = '0.9 - 0.9*tanh(4*0.7071*(v(x) + v(y)))'
bo90p  o90p  vss v = '0.9 + 0.9*tanh(4*v(y))'
bo90n  o90n  vss v = '0.9 - 0.9*tanh(4*v(y))'
bo135p o135p vss v = '0.9 + 0.9*tanh(4*0.7071*(v(y) - v(x)))'
bo135n o135n vss v = '0.9 - 0.9*tanh(4*0.7071*(v(y) - v(x)))'
.ends osc_beh

* ---- divider by a fixed N (stands in for div) ----
.subckt div_beh vdd vss en ib ckp ckn ld0 ld1 ld2 fb nfix=8
bck ckd vss v = 'v(ckp) - v(ckn) + 0.9'
aad [ckd] [ckdig] adcb
afd ckdig fbdig fdiv
ada [fbdig] [fb] dacb
.model adcb adc_bridge(in_low=0.85 in_high=0.95)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model fdiv d_fdiv(div_factor={nfix} high_cycles={floor(nfix/2)} rise_delay=1p fall_delay=1p)
.ends div_beh

* ---- phase-frequency detector (stands in for pfd): two D flip-flops, AND reset after 150 ps ----
.subckt pfd_beh vdd vss ref fb up upb dn dnb late
aar [ref fb vdd] [refd fbd one] adcb
aup one refd null rst upd updb dffb
adn one fbd null rst dnd dndb dffb
aan [upd dnd] rst andb
ada [upd updb dnd dndb] [up upb dn dnb] dacb
vlate late vss 0
.model adcb adc_bridge(in_low=0.85 in_high=0.95)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dffb d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model andb d_and(rise_delay=150p fall_delay=1p)
.ends pfd_beh

* ---- charge pump (stands in for cp): Icp from up minus dn, off when en is low ----
.subckt cp_beh vdd vss en ib up upb dn dnb vctrl icp=100u
gcp vss vctrl cur = 'v(en)>0.9 ? icp*(v(up) - v(dn))/1.8 : 0'
.ends cp_beh

* ---- loop filter (stands in for lpf): R + C1 in series, C2 across; preset by .ic ----
.subckt lpf_beh vdd vss preset vctrl r=8k c1=25p c2=0.6p
r1 vctrl nz {r}
c1 nz vss {c1}
c2 vctrl vss {c2}
.ends lpf_beh

* ---- output buffer (stands in for outbuf): switches at the differential crossing ----
.subckt outbuf_beh vdd vss inp inn out
bo out vss v = '0.9 + 0.9*tanh(20*(v(inp) - v(inn)))'
.ends outbuf_beh
