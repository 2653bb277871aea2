* two ring nodes of a made-up extraction, values in F
.subckt ring vdd vss n0 n1
X0 n1__a_1_2t0 n0__a_3_4t1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.35
X1 n0 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.35
Rw0 n0__a_3_4t1 n0 120.5
Rw1 n1__a_1_2t0 n1 80k
Cw0 n0__a_3_4n0 n1 1.0e-15
Cw1 n0 vss 2.5e-15
Cw2 n1__a_1_2n0 vss 0.5e-15
Cw3 vdd vss 4e-15
.ends
