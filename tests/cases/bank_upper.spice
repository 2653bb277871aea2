* Rails in capitals on the stage and in lower case in the unit
.subckt FUNIT G CTL vdd vss
XVAR BANK G BANK vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
XSW BANK CTL vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
XPU BANK CTL vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ENDS FUNIT

.SUBCKT DCDE IN OUT VDD VSS F0
XF0 OUT F0 VDD VSS funit
.ENDS DCDE
