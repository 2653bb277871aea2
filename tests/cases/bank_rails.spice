* One coarse unit on rails named VPWR and VGND, with a 3.3 V switch
.subckt cunit g ctl VPWR VGND
xva bank g bank VGND sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xvb bank g bank VGND sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42
xsw bank ctl VGND VGND sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42
xpu VPWR ctl bank VPWR sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
.ends cunit

.subckt dcde in out VPWR VGND c0
xmn out in VGND VGND sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
xmp out in VPWR VPWR sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
xc0 out c0 VPWR VGND cunit
.ends dcde
