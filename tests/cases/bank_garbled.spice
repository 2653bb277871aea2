* The pull-up of f0 lost the = of its width
.subckt funit g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w 0.42
.ends funit

.subckt dcde in out vdd vss f0
xf0 out f0 vdd vss funit
.ends dcde
