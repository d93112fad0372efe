* core, extracted by Magic
.subckt core a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5
X3 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 y vss sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X7 a b vss sky130_fd_pr__res_high_po w=5 l=2
C0 y vss 1.5e-15
C1 a
+ b 2e-16
C2 a y 5e-17
C3 a b 3e-17
C4 y vss 4e-17
.ends core
