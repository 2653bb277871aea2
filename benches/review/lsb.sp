One fine step of a stage at tt
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../netlist/dcde_paper.spice
.option reltol=1e-4

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)
vf15 f15 0 0

* STAGE AND ITS LOAD, C4 OFF, F15 SET BY VF15
x1 in o1 mon1 vdd vss vdd vdd vdd vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd f15 dcde_paper
x2 o1 o2 mon2 vdd vss vdd vdd vdd vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd f15 dcde_paper

.tran 100p 300n 0 100p

.control
set num_threads=1
save v(in) v(o1)

* Period 43 ends nearest 290 ns.
* f15 off
run
meas tran fall290 trig v(in) val=0.6 rise=43 targ v(o1) val=0.6 fall=43
meas tran rise290 trig v(in) val=0.6 fall=43 targ v(o1) val=0.6 rise=43
let d_off_ps = (fall290 + rise290) / 2 * 1e12
set d_off = "$&d_off_ps"

* f15 on
alter vf15 dc = 1.2
run
meas tran fall290 trig v(in) val=0.6 rise=43 targ v(o1) val=0.6 fall=43
meas tran rise290 trig v(in) val=0.6 fall=43 targ v(o1) val=0.6 rise=43
let d_on_ps = (fall290 + rise290) / 2 * 1e12
let lsb_ps = d_on_ps - $d_off

echo "d_off_ps = $d_off"
echo "d_on_ps = $&d_on_ps"
echo "lsb_ps = $&lsb_ps"
.endc
.end
