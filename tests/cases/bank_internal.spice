* The bit of b0 comes from an inverter inside the stage, and b1 is switched by out
.subckt dcde in out vdd vss c0 c1
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xin c0n c0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xip c0n c0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84
xv0 b0 out b0 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xs0 b0 c0n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xp0 b0 c0n vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
xv1 b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xs1 b1 out vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xp1 b1 out vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends dcde
