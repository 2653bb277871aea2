* Fine unit gate charge over a full-swing ramp, switch on and off
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27

vdd vdd 0 dc 1.2
von gon 0 pwl(0 0 100p 0 300p 1.2)
xon gon vdd vdd 0 funit
voff goff 0 pwl(0 0 100p 0 300p 1.2)
xoff goff 0 vdd 0 funit

.control
set num_threads=1
tran 1p 1.3n
meas tran ramp_on integ i(von) from=0 to=300p
meas tran ramp_off integ i(voff) from=0 to=300p
meas tran settled_on integ i(von) from=0 to=1.3n
meas tran settled_off integ i(voff) from=0 to=1.3n
echo "second corner tt 27 1.2"
echo "second ramp_on $&ramp_on"
echo "second ramp_off $&ramp_off"
echo "second settled_on $&settled_on"
echo "second settled_off $&settled_off"
.endc
.end
