First look at the extracted DCO at tt, every code at 0
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../extracted/dco.spice
.option warn=1 klu

vdd vdd 0 1.2
vss vss 0 0
vcode code 0 0
xdco vdd vss code code code code code code code code code code code code code code code code code code code code code out dco
cload out 0 100f

.ic v(xdco.n0)=0
.tran 20p 80n

.control
set num_threads=1
run
meas tran t_first when v(out)=0.6 rise=3
meas tran t_last when v(out)=0.6 rise=8
let f_mhz = 5 / (t_last - t_first) / 1e6
meas tran i_avg avg i(vdd) from=t_first to=t_last
let idd_ua = -i_avg * 1e6
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
