Coarse bit 4 switched off in a running stage at tt
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../netlist/dcde_paper.spice
.option reltol=1e-4

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)
vc4 c4 0 pwl(0 1.2 200n 1.2 200.2n 0)

* STAGE AND ITS LOAD, EVERY BIT ON BUT C4 STEPPING OFF
x1 in o1 mon1 vdd vss vdd vdd vdd vdd c4
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dcde_paper
x2 o1 o2 mon2 vdd vss vdd vdd vdd vdd c4
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd dcde_paper

.tran 100p 3.2u 0 100p

.control
set num_threads=1
save v(in) v(o1)
run

* Period K starts at 1 ns + (K-1) * 6.6667 ns. Periods 28, 31, 45 and 180 end
* nearest 190 ns, 210 ns, 300 ns and 1.2 us, and period 479 is the last whole
* one before 3.2 us.
meas tran fall190 trig v(in) val=0.6 rise=28 targ v(o1) val=0.6 fall=28
meas tran rise190 trig v(in) val=0.6 fall=28 targ v(o1) val=0.6 rise=28
meas tran fall210 trig v(in) val=0.6 rise=31 targ v(o1) val=0.6 fall=31
meas tran rise210 trig v(in) val=0.6 fall=31 targ v(o1) val=0.6 rise=31
meas tran fall300 trig v(in) val=0.6 rise=45 targ v(o1) val=0.6 fall=45
meas tran rise300 trig v(in) val=0.6 fall=45 targ v(o1) val=0.6 rise=45
meas tran fall1200 trig v(in) val=0.6 rise=180 targ v(o1) val=0.6 fall=180
meas tran rise1200 trig v(in) val=0.6 fall=180 targ v(o1) val=0.6 rise=180
meas tran fall3200 trig v(in) val=0.6 rise=479 targ v(o1) val=0.6 fall=479
meas tran rise3200 trig v(in) val=0.6 fall=479 targ v(o1) val=0.6 rise=479
let d_before_ps = (fall190 + rise190) / 2 * 1e12
let d210_ps = (fall210 + rise210) / 2 * 1e12
let d300_ps = (fall300 + rise300) / 2 * 1e12
let d1200_ps = (fall1200 + rise1200) / 2 * 1e12
let d3200_ps = (fall3200 + rise3200) / 2 * 1e12
let left300_ps = d3200_ps - d300_ps
let left1200_ps = d3200_ps - d1200_ps

echo "d_before_ps = $&d_before_ps"
echo "d210_ps = $&d210_ps"
echo "d300_ps = $&d300_ps"
echo "d1200_ps = $&d1200_ps"
echo "d3200_ps = $&d3200_ps"
echo "left300_ps = $&left300_ps"
echo "left1200_ps = $&left1200_ps"
.endc
.end
