* A stage whose units are all dummies, so it has no bank node
.subckt fdummy vdd vss
xvar vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xsw vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xpu vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends fdummy

.subckt dcde in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xfdl vdd vss fdummy
xfdr vdd vss fdummy
.ends dcde
