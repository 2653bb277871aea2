* Unit f0 has no pull-up and unit f1 no switch
.subckt fnopu g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2
.ends fnopu

.subckt fnosw g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.42
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends fnosw

.subckt dcde in out vdd vss f0 f1
xf0 out f0 vdd vss fnopu
xf1 out f1 vdd vss fnosw
.ends dcde
