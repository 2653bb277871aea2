Band DCO settling at code 0, periods 1, 2 and 20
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
meas tran t_1 when v(out)=0.6 rise=1
meas tran t_2 when v(out)=0.6 rise=2
meas tran t_3 when v(out)=0.6 rise=3
meas tran t_20 when v(out)=0.6 rise=20
meas tran t_21 when v(out)=0.6 rise=21
let period_1_ps = (t_2 - t_1) * 1e12
let period_2_ps = (t_3 - t_2) * 1e12
let period_20_ps = (t_21 - t_20) * 1e12
let shift_1_pct = (period_1_ps / period_20_ps - 1) * 100
let shift_2_pct = (period_2_ps / period_20_ps - 1) * 100
echo "period_1_ps = $&period_1_ps"
echo "period_2_ps = $&period_2_ps"
echo "period_20_ps = $&period_20_ps"
echo "shift_1_pct = $&shift_1_pct"
echo "shift_2_pct = $&shift_2_pct"
.endc
.end
