Settling of floating bank nodes at ss_hot
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include ../../netlist/dcde_paper.spice
.option reltol=1e-4

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)

* STAGE AND ITS LOAD, EVERY CODE AT 0
x1 in o1 mon1 vdd vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dcde_paper
x2 o1 o2 mon2 vdd vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dcde_paper

.tran 100p 3.2u 0 100p

.control
set num_threads=1
save v(in) v(o1) v(x1.b4) v(x1.xf0.bank)
run

* Period K starts at 1 ns + (K-1) * 6.6667 ns, and periods 12, 24, 150 and 450
* end nearest 80 ns, 160 ns, 1 us and 3 us.
meas tran fall80 trig v(in) val=0.6 rise=12 targ v(o1) val=0.6 fall=12
meas tran rise80 trig v(in) val=0.6 fall=12 targ v(o1) val=0.6 rise=12
meas tran fall160 trig v(in) val=0.6 rise=24 targ v(o1) val=0.6 fall=24
meas tran rise160 trig v(in) val=0.6 fall=24 targ v(o1) val=0.6 rise=24
meas tran fall1u trig v(in) val=0.6 rise=150 targ v(o1) val=0.6 fall=150
meas tran rise1u trig v(in) val=0.6 fall=150 targ v(o1) val=0.6 rise=150
meas tran fall3u trig v(in) val=0.6 rise=450 targ v(o1) val=0.6 fall=450
meas tran rise3u trig v(in) val=0.6 fall=450 targ v(o1) val=0.6 rise=450
let d80_ps = (fall80 + rise80) / 2 * 1e12
let d160_ps = (fall160 + rise160) / 2 * 1e12
let d1u_ps = (fall1u + rise1u) / 2 * 1e12
let d3u_ps = (fall3u + rise3u) / 2 * 1e12
let doubling_pct = (d160_ps - d80_ps) / d80_ps * 100
let left80_pct = (d3u_ps - d80_ps) / d3u_ps * 100

* bank node means
meas tran b4_mean80_v avg v(x1.b4) from=73.3333n to=80n
meas tran b4_mean3u_v avg v(x1.b4) from=2993.3333n to=3000n
meas tran fine0_mean80_v avg v(x1.xf0.bank) from=73.3333n to=80n
meas tran fine0_mean3u_v avg v(x1.xf0.bank) from=2993.3333n to=3000n

echo "d80_ps = $&d80_ps"
echo "d160_ps = $&d160_ps"
echo "d1u_ps = $&d1u_ps"
echo "d3u_ps = $&d3u_ps"
echo "doubling_pct = $&doubling_pct"
echo "left80_pct = $&left80_pct"
echo "b4_mean80_v = $&b4_mean80_v"
echo "b4_mean3u_v = $&b4_mean3u_v"
echo "fine0_mean80_v = $&fine0_mean80_v"
echo "fine0_mean3u_v = $&fine0_mean3u_v"
.endc
.end
