* extraction of a buffer alone: devices and capacitors, no ring node
.subckt buffer vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.35
X1 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1.68 l=0.35
Cw0 a vss 1.5e-15
Cw1 y vss 2.0e-15
.ends
