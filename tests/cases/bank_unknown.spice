* Unit f1 names a subcircuit that lives in another file
.subckt funit g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends funit

.subckt dcde in out vdd vss f0 f1
xf0 out f0 vdd vss funit
xf1 out f1 vdd vss funit_pullup
.ends dcde
