* Delay element with a pull-up on every bank node
* The stage of cells/dco.spice with one pfet_01v8_lvt from each bank node to vdd,
* gated by the bank's own bit, so that a switched-off bank sits at vdd.

* FINE UNIT WITH PULL-UP
.subckt funit_pullup g ctl vdd vss
xva bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
xvb bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_fsw}
+ as={a_fsw} ad={a_fsw} ps={p_fsw} pd={p_fsw}
xpullup bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={w_fvar}
+ as={w_fvar*d_end} ad={w_fvar*d_end} ps={2*(w_fvar+d_end)} pd={2*(w_fvar+d_end)}
.ends funit_pullup

* DELAY ELEMENT WITH PULL-UPS
.subckt dcde_pullup in out mon vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

* inverter
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_inv*wn_inv}
+ ad={wn_inv*nf_inv/2*d_mid} pd={nf_inv*(wn_inv+d_mid)}
+ as={wn_inv*(2*d_end+(nf_inv/2-1)*d_mid)} ps={4*(wn_inv+d_end)+(nf_inv-2)*(wn_inv+d_mid)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_inv*wp_inv}
+ ad={wp_inv*nf_inv/2*d_mid} pd={nf_inv*(wp_inv+d_mid)}
+ as={wp_inv*(2*d_end+(nf_inv/2-1)*d_mid)} ps={4*(wp_inv+d_end)+(nf_inv-2)*(wp_inv+d_mid)}

* dummy load inverter, also the first buffer stage where mon is used
xln mon out vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={wn_load}
+ as={wn_load*d_end} ad={wn_load*d_end} ps={2*(wn_load+d_end)} pd={2*(wn_load+d_end)}
xlp mon out vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={wp_load}
+ as={wp_load*d_end} ad={wp_load*d_end} ps={2*(wp_load+d_end)} pd={2*(wp_load+d_end)}

* coarse bank, bit k: pair of 2^k unit fingers each, switch of 2^k unit fingers
xc0a b0 out b0 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_cvar}
+ as={w_cvar*(2*d_end+d_mid)/4} ad={w_cvar*(2*d_end+d_mid)/4}
+ ps={(4*(w_cvar+d_end)+2*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+2*(w_cvar+d_mid))/4}
xc0b b0 out b0 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_cvar}
+ as={w_cvar*(2*d_end+d_mid)/4} ad={w_cvar*(2*d_end+d_mid)/4}
+ ps={(4*(w_cvar+d_end)+2*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+2*(w_cvar+d_mid))/4}
xc0s b0 c0 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_csw}
+ as={a_csw_0} ad={a_csw_0} ps={p_csw_0} pd={p_csw_0}
xc0p b0 c0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={w_fvar}
+ as={w_fvar*d_end} ad={w_fvar*d_end} ps={2*(w_fvar+d_end)} pd={2*(w_fvar+d_end)}

xc1a b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={2*w_cvar}
+ as={w_cvar*(2*d_end+3*d_mid)/4} ad={w_cvar*(2*d_end+3*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4}
xc1b b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={2*w_cvar}
+ as={w_cvar*(2*d_end+3*d_mid)/4} ad={w_cvar*(2*d_end+3*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4}
xc1s b1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={2*w_csw}
+ as={w_csw*(2*d_end+d_mid)/2} ad={w_csw*(2*d_end+d_mid)/2}
+ ps={(4*(w_csw+d_end)+2*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+2*(w_csw+d_mid))/2}
xc1p b1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={2*w_fvar}
+ as={2*w_fvar*d_end} ad={2*w_fvar*d_end} ps={2*(2*w_fvar+d_end)} pd={2*(2*w_fvar+d_end)}

xc2a b2 out b2 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={4*w_cvar}
+ as={w_cvar*(2*d_end+7*d_mid)/4} ad={w_cvar*(2*d_end+7*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4}
xc2b b2 out b2 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={4*w_cvar}
+ as={w_cvar*(2*d_end+7*d_mid)/4} ad={w_cvar*(2*d_end+7*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4}
xc2s b2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={4*w_csw}
+ as={w_csw*(2*d_end+3*d_mid)/2} ad={w_csw*(2*d_end+3*d_mid)/2}
+ ps={(4*(w_csw+d_end)+6*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+6*(w_csw+d_mid))/2}
xc2p b2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={4*w_fvar}
+ as={4*w_fvar*d_end} ad={4*w_fvar*d_end} ps={2*(4*w_fvar+d_end)} pd={2*(4*w_fvar+d_end)}

xc3a b3 out b3 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={8*w_cvar}
+ as={w_cvar*(2*d_end+15*d_mid)/4} ad={w_cvar*(2*d_end+15*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4}
xc3b b3 out b3 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={8*w_cvar}
+ as={w_cvar*(2*d_end+15*d_mid)/4} ad={w_cvar*(2*d_end+15*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4}
xc3s b3 c3 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={8*w_csw}
+ as={w_csw*(2*d_end+7*d_mid)/2} ad={w_csw*(2*d_end+7*d_mid)/2}
+ ps={(4*(w_csw+d_end)+14*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+14*(w_csw+d_mid))/2}
xc3p b3 c3 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={8*w_fvar}
+ as={8*w_fvar*d_end} ad={8*w_fvar*d_end} ps={2*(8*w_fvar+d_end)} pd={2*(8*w_fvar+d_end)}

xc4a b4 out b4 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={16*w_cvar}
+ as={w_cvar*(2*d_end+31*d_mid)/4} ad={w_cvar*(2*d_end+31*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4}
xc4b b4 out b4 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={16*w_cvar}
+ as={w_cvar*(2*d_end+31*d_mid)/4} ad={w_cvar*(2*d_end+31*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4}
xc4s b4 c4 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={16*w_csw}
+ as={w_csw*(2*d_end+15*d_mid)/2} ad={w_csw*(2*d_end+15*d_mid)/2}
+ ps={(4*(w_csw+d_end)+30*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+30*(w_csw+d_mid))/2}
xc4p b4 c4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={16*w_fvar}
+ as={16*w_fvar*d_end} ad={16*w_fvar*d_end} ps={2*(16*w_fvar+d_end)} pd={2*(16*w_fvar+d_end)}

* fine bank, thermometer, with a dummy at each end
xfdl vss fdummy
xf0 out f0 vdd vss funit_pullup
xf1 out f1 vdd vss funit_pullup
xf2 out f2 vdd vss funit_pullup
xf3 out f3 vdd vss funit_pullup
xf4 out f4 vdd vss funit_pullup
xf5 out f5 vdd vss funit_pullup
xf6 out f6 vdd vss funit_pullup
xf7 out f7 vdd vss funit_pullup
xf8 out f8 vdd vss funit_pullup
xf9 out f9 vdd vss funit_pullup
xf10 out f10 vdd vss funit_pullup
xf11 out f11 vdd vss funit_pullup
xf12 out f12 vdd vss funit_pullup
xf13 out f13 vdd vss funit_pullup
xf14 out f14 vdd vss funit_pullup
xf15 out f15 vdd vss funit_pullup
xfdr vss fdummy
.ends dcde_pullup
