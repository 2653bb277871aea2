* ring nodes, monitor nets and out of a made-up extracted dco, for the sparse chain's prediction, values in F
.subckt dco vdd vss out
C0 n0 vss 24e-15
C1 n1 vss 24e-15
C2 n2 vss 24e-15
C3 n3 vss 24e-15
C4 n4 vss 24e-15
C5 mon0 vss 0.4e-15
C6 mon1 vss 0.4e-15
C7 mon2 vss 0.4e-15
C8 mon3 vss 0.4e-15
C9 mon4 vss 0.4e-15
C10 out vss 1.2e-15
X0 out n0 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.35
.ends
