* A size left as an expression, as in cells/ before resolution
.subckt unit bank ctl vss
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w={w_fsw}
+ as=0.315 ad=0.315 ps=2.43 pd=2.43
.ends unit
