* An lvt pair at exactly the minimum length and width
.subckt pair in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
+ as=0.1575 ad=0.1575 ps=1.59 pd=1.59
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l = 0.35 w = 0.42
+ as=0.1575 ad=0.1575 ps=1.59 pd=1.59
.ends pair
