* extracted piece
.subckt dco a b vdd vss
Cw0 a b 1.5e-15
Rw0 a a__1 100
Xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
