* The pull-up of b1 is on c0, written ahead of its switch and varactor
.subckt dcde in out vdd vss c0 c1
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xp1 b1 c0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
xs1 b1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xv1 b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xv0 b0 out b0 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xs0 b0 c0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xp0 b0 c0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends dcde
