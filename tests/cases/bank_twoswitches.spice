* Units f0 and f1 share one bank node, so it has two switches and two pull-ups
.subckt dcde in out vdd vss f0 f1
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xv0 bank out bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xs0 bank f0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xp0 bank f0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
xv1 bank out bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xs1 bank f1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xp1 bank f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends dcde
