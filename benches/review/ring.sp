Schematic ring at code 0 and at the full code
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include ../../netlist/dcde_paper.spice
.option reltol=1e-4 klu

vdd vdd 0 1.2
vss vss 0 0
vcode code 0 0
xdco vdd vss code code code code code code code code code code code code code code code code code code code code code out dco_paper
cload out 0 100f
.ic v(xdco.n0)=0

.control
set num_threads=1

* code 0: ten periods to settle, five measured
tran 20p 100n
meas tran t_first when v(out)=0.6 rise=10
meas tran t_last when v(out)=0.6 rise=15
let f0_mhz = 5 / (t_last - t_first) / 1e6
echo "f0_mhz = $&f0_mhz"
set f0 = $&f0_mhz

* full code, with the stop time scaled to its slower period
alter vcode dc=1.2
tran 20p 220n
meas tran t_first when v(out)=0.6 rise=10
meas tran t_last when v(out)=0.6 rise=15
let full_mhz = 5 / (t_last - t_first) / 1e6
echo "full_mhz = $&full_mhz"
let ratio = $f0 / full_mhz
echo "ratio = $&ratio"
.endc
.end
