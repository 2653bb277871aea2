* One lvt switch drawn 10 nm short of the lvt minimum length
.subckt unit bank ctl vss
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.34 w=0.84
+ as=0.315 ad=0.315 ps=2.43 pd=2.43
.ends unit
