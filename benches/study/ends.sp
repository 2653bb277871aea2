Band DCO at its fastest and slowest codes
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include @NETLIST@
.option reltol=1e-3 klu warn=1

vdd vdd 0 1.2
vss vss 0 0
vband band 0 1.2
vcode code 0 0
xdco vdd vss band band code code code code code
+ code code code code code code code code code code code code code code code code out dco
cload out 0 100f
.ic v(xdco.n0)=0

.control
set num_threads=1

* FASTEST CODE: band 2, coarse and fine 0
tran @STEP@ 30n
meas tran t_a when v(out)=0.6 rise=3
meas tran t_b when v(out)=0.6 rise=4
let f_max_mhz = 1 / (t_b - t_a) / 1e6
echo "f_max_mhz = $&f_max_mhz"

* SLOWEST CODE: band 0, coarse and fine full
alter vband dc=0
alter vcode dc=1.2
tran @STEP@ 160n
meas tran t_a when v(out)=0.6 rise=3
meas tran t_b when v(out)=0.6 rise=4
let f_min_mhz = 1 / (t_b - t_a) / 1e6
echo "f_min_mhz = $&f_min_mhz"
.endc
.end
