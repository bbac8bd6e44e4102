* three fingers of one transistor (one facing the other way), two MIM units, a wire capacitor
.subckt cellx vdd vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 a n1 sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X5 a n1 sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X6 a n2 sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
Cw0 a b 1.5e-15
.ends cellx
