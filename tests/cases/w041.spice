* An lvt varactor 10 nm narrower than the lvt minimum width
.subckt unit g bank vss
xva g bank bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.41
+ as=0.15375 ad=0.0943 ps=1.57 pd=0.87
.ends unit
