Band DCO at coarse and fine 0 in bands 0 and 1, with the supply current
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include @NETLIST@
.option reltol=1e-3 klu warn=1

vdd vdd 0 1.2
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vcode code 0 0
xdco vdd vss b0 b1 code code code code code
+ code code code code code code code code code code code code code code code code out dco
cload out 0 100f
.ic v(xdco.n0)=0

.control
set num_threads=1

* BAND 0
tran @STEP@ 40n
meas tran t_a when v(out)=0.6 rise=2
meas tran t_b when v(out)=0.6 rise=3
meas tran i_avg avg i(vdd) from=t_a to=t_b
let f_band0_mhz = 1 / (t_b - t_a) / 1e6
let idd_band0_ua = -i_avg * 1e6
echo "f_band0_mhz = $&f_band0_mhz"
echo "idd_band0_ua = $&idd_band0_ua"

* BAND 1
alter vb0 dc=1.2
tran @STEP@ 30n
meas tran t_a when v(out)=0.6 rise=2
meas tran t_b when v(out)=0.6 rise=3
meas tran i_avg avg i(vdd) from=t_a to=t_b
let f_band1_mhz = 1 / (t_b - t_a) / 1e6
let idd_band1_ua = -i_avg * 1e6
echo "f_band1_mhz = $&f_band1_mhz"
echo "idd_band1_ua = $&idd_band1_ua"
.endc
.end
