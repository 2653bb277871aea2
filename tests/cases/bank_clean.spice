* Two fine units and a dummy, each unit with its own switch and pull-up
.subckt funit g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends funit

.subckt fdummy vdd vss
xvar vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xsw vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xpu vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends fdummy

.subckt dcde in out vdd vss f0 f1
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xfdl vdd vss fdummy
xf0 out f0 vdd vss funit
xf1 out f1 vdd vss funit
.ends dcde
