Band DCO at code 0 for the simulation cost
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
tran @STEP@ @STOP@
meas tran t_a when v(out)=0.6 rise=2
meas tran t_b when v(out)=0.6 rise=3
let f_mhz = 1 / (t_b - t_a) / 1e6
echo "f_mhz = $&f_mhz"
.endc
.end
