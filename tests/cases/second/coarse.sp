* Sixteen coarse fingers as eight units against one wide device of the same totals
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27

vdd vdd 0 dc 1.2

* EIGHT UNITS
von gon 0 pwl(0 0 100p 0 300p 1.2)
xon0 gon vdd vdd 0 cunit
xon1 gon vdd vdd 0 cunit
xon2 gon vdd vdd 0 cunit
xon3 gon vdd vdd 0 cunit
xon4 gon vdd vdd 0 cunit
xon5 gon vdd vdd 0 cunit
xon6 gon vdd vdd 0 cunit
xon7 gon vdd vdd 0 cunit
voff goff 0 pwl(0 0 100p 0 300p 1.2)
xoff0 goff 0 vdd 0 cunit
xoff1 goff 0 vdd 0 cunit
xoff2 goff 0 vdd 0 cunit
xoff3 goff 0 vdd 0 cunit
xoff4 goff 0 vdd 0 cunit
xoff5 goff 0 vdd 0 cunit
xoff6 goff 0 vdd 0 cunit
xoff7 goff 0 vdd 0 cunit

* ONE WIDE DEVICE
.subckt wide g ctl vdd vss
xvar bank g bank vss sky130_fd_pr__nfet_01v8_lvt l=1 w=6.72
+ as=1.9488 ad=1.9488 ps=14.02 pd=14.02
xsw bank ctl vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=3.36
+ as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xpu bank ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3.36
+ as=0.9744 ad=0.9744 ps=7.3 pd=7.3
.ends wide
vwon gwon 0 pwl(0 0 100p 0 300p 1.2)
xwon gwon vdd vdd 0 wide
vwoff gwoff 0 pwl(0 0 100p 0 300p 1.2)
xwoff gwoff 0 vdd 0 wide

.control
set num_threads=1
tran 1p 1.3n
meas tran ramp_on integ i(von) from=0 to=300p
meas tran ramp_off integ i(voff) from=0 to=300p
meas tran settled_on integ i(von) from=0 to=1.3n
meas tran settled_off integ i(voff) from=0 to=1.3n
meas tran wide_on integ i(vwon) from=0 to=1.3n
meas tran wide_off integ i(vwoff) from=0 to=1.3n
echo "second corner tt 27 1.2"
echo "second ramp_on $&ramp_on"
echo "second ramp_off $&ramp_off"
echo "second settled_on $&settled_on"
echo "second settled_off $&settled_off"
echo "second wide_on $&wide_on"
echo "second wide_off $&wide_off"
.endc
.end
