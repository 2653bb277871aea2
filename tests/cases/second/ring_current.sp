* Supply current of the ring at band 0, coarse and fine 0: ring_current over one period against the charge of periods 3 to 13
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27
.param vdd=1.2
.option reltol=1e-3 klu warn=1 noinit

vdd vdd 0 1.2
vss vss 0 0
vlow low 0 0
xdco vdd vss low low low low low low low low low low low low low low low low low low low low low low low out dco
cload out 0 100f
.ic v(xdco.n0)=0

.control
set num_threads=1
set sourcepath = ( @ROOT@/benches )
save out vdd vdd#branch
echo "second corner tt 27 1.2"

ring_period 150e6 50e-12
ring_current
echo "second ring_state $ring_state"
echo "second ring_idd_ua $ring_idd_ua"

tran 50e-12 80n
meas tran t_start when v(out)=0.6 rise=3
meas tran t_stop when v(out)=0.6 rise=13
meas tran charge integ i(vdd) from=t_start to=t_stop
let idd = -charge / (t_stop - t_start) * 1e6
echo "second ten_periods_idd_ua $&idd"
.endc
.end
