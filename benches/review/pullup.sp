Floating against pulled-up bank nodes
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include ../../netlist/dco.spice
.include ../dcde_pullup.spice
.option reltol=1e-4

vdd vdd 0 1.2
vss vss 0 0
vcode code 0 0

* FLOATING BANKS
vin_float in_float 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)
x1 in_float o1_float mon1_float vdd vss code code code code code
+ code code code code code code code code code code code code code code code code dcde
x2 o1_float o2_float mon2_float vdd vss code code code code code
+ code code code code code code code code code code code code code code code code dcde

* PULLED-UP BANKS
vin_pullup in_pullup 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)
x1_pullup in_pullup o1_pullup mon1_pullup vdd vss code code code code code
+ code code code code code code code code code code code code code code code code dcde_pullup
x2_pullup o1_pullup o2_pullup mon2_pullup vdd vss code code code code code
+ code code code code code code code code code code code code code code code code dcde_pullup

.tran 100p 400n 0 100p

.control
set num_threads=1
save v(in_float) v(o1_float) v(in_pullup) v(o1_pullup)

* Period 58 ends nearest 390 ns.
* code 0
run
meas tran fall_float trig v(in_float) val=0.6 rise=58 targ v(o1_float) val=0.6 fall=58
meas tran rise_float trig v(in_float) val=0.6 fall=58 targ v(o1_float) val=0.6 rise=58
meas tran fall_pullup trig v(in_pullup) val=0.6 rise=58 targ v(o1_pullup) val=0.6 fall=58
meas tran rise_pullup trig v(in_pullup) val=0.6 fall=58 targ v(o1_pullup) val=0.6 rise=58
let d_float_ps = (fall_float + rise_float) / 2 * 1e12
let d_pullup_ps = (fall_pullup + rise_pullup) / 2 * 1e12
set d_float = "$&d_float_ps"
set d_pullup = "$&d_pullup_ps"

* full code
alter vcode dc = 1.2
run
meas tran fall_float trig v(in_float) val=0.6 rise=58 targ v(o1_float) val=0.6 fall=58
meas tran rise_float trig v(in_float) val=0.6 fall=58 targ v(o1_float) val=0.6 rise=58
meas tran fall_pullup trig v(in_pullup) val=0.6 rise=58 targ v(o1_pullup) val=0.6 fall=58
meas tran rise_pullup trig v(in_pullup) val=0.6 fall=58 targ v(o1_pullup) val=0.6 rise=58
let d_float_full_ps = (fall_float + rise_float) / 2 * 1e12
let d_pullup_full_ps = (fall_pullup + rise_pullup) / 2 * 1e12
let span_float = d_float_full_ps / $d_float
let span_pullup = d_pullup_full_ps / $d_pullup

echo "d_float_ps = $d_float"
echo "d_pullup_ps = $d_pullup"
echo "d_float_full_ps = $&d_float_full_ps"
echo "d_pullup_full_ps = $&d_pullup_full_ps"
echo "span_float = $&span_float"
echo "span_pullup = $&span_pullup"
.endc
.end
