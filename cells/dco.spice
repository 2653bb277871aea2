* Five-stage band DCO and its delay element (DCDE)
* Hand-written. Sizes are the {names} of cells/dco.param, which layout/ reads too.
* A device of nf fingers is one strip with sources at both ends. Every varactor,
* switch and pull-up is written as drawn, one line a finger, so the schematic
* and the extracted netlist hold the same devices.

* FINE UNIT: one varactor with its own switch and pull-up
.subckt funit g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_fvar} w={w_fvar}
+ as={w_fvar*d_end} ad={w_fvar*d_end} ps={2*(w_fvar+d_end)} pd={2*(w_fvar+d_end)}
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_fsw}
+ as={w_fsw*d_end} ad={w_fsw*d_end} ps={2*(w_fsw+d_end)} pd={2*(w_fsw+d_end)}
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={w_fpu}
+ as={w_fpu*d_end} ad={w_fpu*d_end} ps={2*(w_fpu+d_end)} pd={2*(w_fpu+d_end)}
.ends funit

* FINE DUMMY: the same devices with their terminals on the rails
.subckt fdummy vdd vss
xvar vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l={l_fvar} w={w_fvar}
+ as={w_fvar*d_end} ad={w_fvar*d_end} ps={2*(w_fvar+d_end)} pd={2*(w_fvar+d_end)}
xsw vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_fsw}
+ as={w_fsw*d_end} ad={w_fsw*d_end} ps={2*(w_fsw+d_end)} pd={2*(w_fsw+d_end)}
xpu vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={w_fpu}
+ as={w_fpu*d_end} ad={w_fpu*d_end} ps={2*(w_fpu+d_end)} pd={2*(w_fpu+d_end)}
.ends fdummy

* COARSE UNIT: a pair of varactor fingers on one strip, a switch and a pull-up
.subckt cunit g ctl vdd vss
xva bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_cvar} w={w_cvar}
+ as={w_cvar*d_end} ad={w_cvar*d_mid/2} ps={2*(w_cvar+d_end)} pd={w_cvar+d_mid}
xvb bank g bank vss sky130_fd_pr__nfet_01v8_lvt l={l_cvar} w={w_cvar}
+ as={w_cvar*d_end} ad={w_cvar*d_mid/2} ps={2*(w_cvar+d_end)} pd={w_cvar+d_mid}
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l={l_sw} w={w_csw}
+ as={w_csw*d_end} ad={w_csw*d_end} ps={2*(w_csw+d_end)} pd={2*(w_csw+d_end)}
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sw} w={w_cpu}
+ as={w_cpu*d_end} ad={w_cpu*d_end} ps={2*(w_cpu+d_end)} pd={2*(w_cpu+d_end)}
.ends cunit

* DRIVE SEGMENT: input devices at the output, enables at the rails
.subckt segment in out en enb vdd vss
xn out in sn vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_seg*wn_seg}
+ ad={wn_seg*nf_seg/2*d_mid} pd={nf_seg*(wn_seg+d_mid)}
+ as={wn_seg*(2*d_end+(nf_seg/2-1)*d_mid)} ps={4*(wn_seg+d_end)+(nf_seg-2)*(wn_seg+d_mid)}
xen sn en vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_seg*wn_en}
+ ad={wn_en*nf_seg/2*d_mid} pd={nf_seg*(wn_en+d_mid)}
+ as={wn_en*(2*d_end+(nf_seg/2-1)*d_mid)} ps={4*(wn_en+d_end)+(nf_seg-2)*(wn_en+d_mid)}
xp out in sp vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_seg*wp_seg}
+ ad={wp_seg*nf_seg/2*d_mid} pd={nf_seg*(wp_seg+d_mid)}
+ as={wp_seg*(2*d_end+(nf_seg/2-1)*d_mid)} ps={4*(wp_seg+d_end)+(nf_seg-2)*(wp_seg+d_mid)}
xep sp enb vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_seg*wp_en}
+ ad={wp_en*nf_seg/2*d_mid} pd={nf_seg*(wp_en+d_mid)}
+ as={wp_en*(2*d_end+(nf_seg/2-1)*d_mid)} ps={4*(wp_en+d_end)+(nf_seg-2)*(wp_en+d_mid)}
.ends segment

* DELAY ELEMENT
.subckt dcde in out mon vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

* base inverter
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_base*wn_base}
+ ad={wn_base*nf_base/2*d_mid} pd={nf_base*(wn_base+d_mid)}
+ as={wn_base*(2*d_end+(nf_base/2-1)*d_mid)} ps={4*(wn_base+d_end)+(nf_base-2)*(wn_base+d_mid)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_base*wp_base}
+ ad={wp_base*nf_base/2*d_mid} pd={nf_base*(wp_base+d_mid)}
+ as={wp_base*(2*d_end+(nf_base/2-1)*d_mid)} ps={4*(wp_base+d_end)+(nf_base-2)*(wp_base+d_mid)}

* drive band
xs0 in out b0 bn0 vdd vss segment
xs1 in out b1 bn1 vdd vss segment

* dummy load inverter, also the first buffer stage where mon is used
xln mon out vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={wn_load}
+ as={wn_load*d_end} ad={wn_load*d_end} ps={2*(wn_load+d_end)} pd={2*(wn_load+d_end)}
xlp mon out vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={wp_load}
+ as={wp_load*d_end} ad={wp_load*d_end} ps={2*(wp_load+d_end)} pd={2*(wp_load+d_end)}

* coarse bank, bit k: 2^k units
xc0_0 out c0 vdd vss cunit
xc1_0 out c1 vdd vss cunit
xc1_1 out c1 vdd vss cunit
xc2_0 out c2 vdd vss cunit
xc2_1 out c2 vdd vss cunit
xc2_2 out c2 vdd vss cunit
xc2_3 out c2 vdd vss cunit
xc3_0 out c3 vdd vss cunit
xc3_1 out c3 vdd vss cunit
xc3_2 out c3 vdd vss cunit
xc3_3 out c3 vdd vss cunit
xc3_4 out c3 vdd vss cunit
xc3_5 out c3 vdd vss cunit
xc3_6 out c3 vdd vss cunit
xc3_7 out c3 vdd vss cunit
xc4_0 out c4 vdd vss cunit
xc4_1 out c4 vdd vss cunit
xc4_2 out c4 vdd vss cunit
xc4_3 out c4 vdd vss cunit
xc4_4 out c4 vdd vss cunit
xc4_5 out c4 vdd vss cunit
xc4_6 out c4 vdd vss cunit
xc4_7 out c4 vdd vss cunit
xc4_8 out c4 vdd vss cunit
xc4_9 out c4 vdd vss cunit
xc4_10 out c4 vdd vss cunit
xc4_11 out c4 vdd vss cunit
xc4_12 out c4 vdd vss cunit
xc4_13 out c4 vdd vss cunit
xc4_14 out c4 vdd vss cunit
xc4_15 out c4 vdd vss cunit

* fine bank, thermometer, with a dummy at each end
xfdl vdd vss fdummy
xf0 out f0 vdd vss funit
xf1 out f1 vdd vss funit
xf2 out f2 vdd vss funit
xf3 out f3 vdd vss funit
xf4 out f4 vdd vss funit
xf5 out f5 vdd vss funit
xf6 out f6 vdd vss funit
xf7 out f7 vdd vss funit
xf8 out f8 vdd vss funit
xf9 out f9 vdd vss funit
xf10 out f10 vdd vss funit
xf11 out f11 vdd vss funit
xf12 out f12 vdd vss funit
xf13 out f13 vdd vss funit
xf14 out f14 vdd vss funit
xf15 out f15 vdd vss funit
xfdr vdd vss fdummy
.ends dcde

* RING
.subckt dco vdd vss b0 b1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 out

* inverse band lines for all stages
xb0n bn0 b0 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={wn_band}
+ as={wn_band*d_end} ad={wn_band*d_end} ps={2*(wn_band+d_end)} pd={2*(wn_band+d_end)}
xb0p bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={wp_band}
+ as={wp_band*d_end} ad={wp_band*d_end} ps={2*(wp_band+d_end)} pd={2*(wp_band+d_end)}
xb1n bn1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={wn_band}
+ as={wn_band*d_end} ad={wn_band*d_end} ps={2*(wn_band+d_end)} pd={2*(wn_band+d_end)}
xb1p bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={wp_band}
+ as={wp_band*d_end} ad={wp_band*d_end} ps={2*(wp_band+d_end)} pd={2*(wp_band+d_end)}

x0 n0 n1 mon0 vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde
x1 n1 n2 mon1 vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde
x2 n2 n3 mon2 vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde
x3 n3 n4 mon3 vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde
x4 n4 n0 mon4 vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 dcde

* output buffer: the dummy load of x4 is its first stage
xbn out mon4 vss vss sky130_fd_pr__nfet_01v8_lvt l={l_inv} w={nf_buf*wn_buf}
+ ad={wn_buf*nf_buf/2*d_mid} pd={nf_buf*(wn_buf+d_mid)}
+ as={wn_buf*(2*d_end+(nf_buf/2-1)*d_mid)} ps={4*(wn_buf+d_end)+(nf_buf-2)*(wn_buf+d_mid)}
xbp out mon4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inv} w={nf_buf*wp_buf}
+ ad={wp_buf*nf_buf/2*d_mid} pd={nf_buf*(wp_buf+d_mid)}
+ as={wp_buf*(2*d_end+(nf_buf/2-1)*d_mid)} ps={4*(wp_buf+d_end)+(nf_buf-2)*(wp_buf+d_mid)}
.ends dco
