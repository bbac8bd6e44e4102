* the ring noise-copy case with each starved source split: a fast device on the half's line and a
* slow one on vbps / vbns, common to every stage, drains together
.subckt ring vdd vss en vbp12 vbn12 vbp34 vbn34 vbps vbns b0 b1 b2 b3 o0p o0n o45p o45n o90p o90n o135p o135n
X0 vdd vbp34 xs4_spa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=0.66 as=0.56 pd=4.99667 ps=4.28 mult=12 m=12
X1 xs4_sna vbn34 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.28 as=0.33 pd=2.28 ps=2.66333 mult=12 m=12
X2 o0p o135p xs4_spa vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.5375 pd=2.78 ps=4.18 mult=4 m=4
X3 o0p o135p xs4_sna vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X4 o0p o135p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58 mult=2 m=2
X5 vss o135p o0p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.58 mult=1 m=1
X6 o0p o0n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X7 o0p o0n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X8 o0p enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58 mult=2 m=2
X9 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
X10 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
X11 o0p xbk0p_n0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 mf=1 m=1
X12 vss b0 xbk0p_n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
X13 vdd vbp12 xs1_spa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=0.66 as=0.56 pd=4.99667 ps=4.28 mult=12 m=12
X14 vss vbn12 xs1_sna vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.33 as=0.28 pd=2.66333 ps=2.28 mult=12 m=12
X15 o45p o0n xs1_spa vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.5375 pd=2.78 ps=4.18 mult=4 m=4
X16 o45p o0n xs1_sna vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X17 o45p o0n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58 mult=2 m=2
X18 o45p o0n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
X19 o45p o45n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X20 o45p o45n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.725 pd=2.78 ps=5.58 mult=2 m=2
X21 xs4_spa vbps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.56 as=0.66 pd=4.28 ps=4.99667 mult=10 m=10
X22 vss vbns xs4_sna vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.33 as=0.28 pd=2.66333 ps=2.28 mult=10 m=10
X23 vdd vbps xs1_spa vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.66 as=0.56 pd=4.99667 ps=4.28 mult=10 m=10
X24 xs1_sna vbns vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.33 pd=2.28 ps=2.66333 mult=10 m=10
Cw0 o0p vss 1.24e-15
Cw1 o0p o0n 3.1e-16
Cw2 xs4_spa vdd 2.02e-15
Cw3 o45p vss 1.19e-15
.ends ring
