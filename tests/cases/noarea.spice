* Finding R7: a ring whose devices had no ad, as, pd or ps ran 25% fast
.subckt inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.84
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.68
+ as=0.63 ad=0.63 ps=4.11 pd=4.11
.ends inv
