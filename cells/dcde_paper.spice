* The varactor DCO paper's delay element, kept for the stage comparison: dcde_paper
* Hand-written. Sizes are the {names} of cells/dcde_paper.param. Bank nodes float when
* their switch is off. Not laid out and not signed off.
* The inverter and buffer have even finger counts with vss (vdd) at both ends, and
* a coarse bit k is drawn as 2^(k+1) varactor fingers on one diffusion and 2^k switch
* fingers on another, so the areas and perimeters below follow those strips.

* FINE UNIT: minimum varactor pair on its own switch
.subckt funit_paper g ctl vss
xva bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
xvb bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_fsw}
+ as={a_fsw} ad={a_fsw} ps={p_fsw} pd={p_fsw}
.ends funit_paper

* FINE DUMMY: the same pair with every terminal on vss
.subckt fdummy_paper vss
xva vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
xvb vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={w_fvar}
+ as={a_fvar_end} ad={a_fvar_mid} ps={p_fvar_end} pd={p_fvar_mid}
.ends fdummy_paper

* DELAY ELEMENT
.subckt dcde_paper in out mon vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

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

xc1a b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={2*w_cvar}
+ as={w_cvar*(2*d_end+3*d_mid)/4} ad={w_cvar*(2*d_end+3*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4}
xc1b b1 out b1 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={2*w_cvar}
+ as={w_cvar*(2*d_end+3*d_mid)/4} ad={w_cvar*(2*d_end+3*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+6*(w_cvar+d_mid))/4}
xc1s b1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={2*w_csw}
+ as={w_csw*(2*d_end+d_mid)/2} ad={w_csw*(2*d_end+d_mid)/2}
+ ps={(4*(w_csw+d_end)+2*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+2*(w_csw+d_mid))/2}

xc2a b2 out b2 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={4*w_cvar}
+ as={w_cvar*(2*d_end+7*d_mid)/4} ad={w_cvar*(2*d_end+7*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4}
xc2b b2 out b2 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={4*w_cvar}
+ as={w_cvar*(2*d_end+7*d_mid)/4} ad={w_cvar*(2*d_end+7*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+14*(w_cvar+d_mid))/4}
xc2s b2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={4*w_csw}
+ as={w_csw*(2*d_end+3*d_mid)/2} ad={w_csw*(2*d_end+3*d_mid)/2}
+ ps={(4*(w_csw+d_end)+6*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+6*(w_csw+d_mid))/2}

xc3a b3 out b3 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={8*w_cvar}
+ as={w_cvar*(2*d_end+15*d_mid)/4} ad={w_cvar*(2*d_end+15*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4}
xc3b b3 out b3 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={8*w_cvar}
+ as={w_cvar*(2*d_end+15*d_mid)/4} ad={w_cvar*(2*d_end+15*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+30*(w_cvar+d_mid))/4}
xc3s b3 c3 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={8*w_csw}
+ as={w_csw*(2*d_end+7*d_mid)/2} ad={w_csw*(2*d_end+7*d_mid)/2}
+ ps={(4*(w_csw+d_end)+14*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+14*(w_csw+d_mid))/2}

xc4a b4 out b4 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={16*w_cvar}
+ as={w_cvar*(2*d_end+31*d_mid)/4} ad={w_cvar*(2*d_end+31*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4}
xc4b b4 out b4 vss sky130_fd_pr__nfet_01v8_lvt l={l_var} w={16*w_cvar}
+ as={w_cvar*(2*d_end+31*d_mid)/4} ad={w_cvar*(2*d_end+31*d_mid)/4}
+ ps={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4} pd={(4*(w_cvar+d_end)+62*(w_cvar+d_mid))/4}
xc4s b4 c4 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={16*w_csw}
+ as={w_csw*(2*d_end+15*d_mid)/2} ad={w_csw*(2*d_end+15*d_mid)/2}
+ ps={(4*(w_csw+d_end)+30*(w_csw+d_mid))/2} pd={(4*(w_csw+d_end)+30*(w_csw+d_mid))/2}

* fine bank, thermometer, with a dummy at each end
xfdl vss fdummy_paper
xf0 out f0 vss funit_paper
xf1 out f1 vss funit_paper
xf2 out f2 vss funit_paper
xf3 out f3 vss funit_paper
xf4 out f4 vss funit_paper
xf5 out f5 vss funit_paper
xf6 out f6 vss funit_paper
xf7 out f7 vss funit_paper
xf8 out f8 vss funit_paper
xf9 out f9 vss funit_paper
xf10 out f10 vss funit_paper
xf11 out f11 vss funit_paper
xf12 out f12 vss funit_paper
xf13 out f13 vss funit_paper
xf14 out f14 vss funit_paper
xf15 out f15 vss funit_paper
xfdr vss fdummy_paper
.ends dcde_paper

* RING
.subckt dco_paper vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 out
x0 n0 n1 mon0 vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde_paper
x1 n1 n2 mon1 vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde_paper
x2 n2 n3 mon2 vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde_paper
x3 n3 n4 mon3 vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde_paper
x4 n4 n0 mon4 vdd vss c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde_paper

* output buffer: the dummy load of x4 is its first stage
xbn out mon4 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_buf*wn_buf}
+ ad={wn_buf*nf_buf/2*d_mid} pd={nf_buf*(wn_buf+d_mid)}
+ as={wn_buf*(2*d_end+(nf_buf/2-1)*d_mid)} ps={4*(wn_buf+d_end)+(nf_buf-2)*(wn_buf+d_mid)}
xbp out mon4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_buf*wp_buf}
+ ad={wp_buf*nf_buf/2*d_mid} pd={nf_buf*(wp_buf+d_mid)}
+ as={wp_buf*(2*d_end+(nf_buf/2-1)*d_mid)} ps={4*(wp_buf+d_end)+(nf_buf-2)*(wp_buf+d_mid)}
.ends dco_paper
