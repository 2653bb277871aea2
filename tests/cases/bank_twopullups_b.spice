* Bank node b0 has a second pull-up, gated by c1 and written first
.subckt dcde in out vdd vss c0 c1
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xpb b0 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
xpa vdd c0 b0 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
xs0 b0 c0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xv0 b0 out b0 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
.ends dcde
