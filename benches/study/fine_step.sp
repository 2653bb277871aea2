Band DCO fine step at band 0, coarse 0, for the step-halving test
.option reltol=1e-3 klu warn=1 noinit

vdd vdd 0 {vdd}
vss vss 0 0
vband band 0 0
vcoarse coarse 0 0
vf0 f0 0 0
vfine fine 0 0
xdco vdd vss band band coarse coarse coarse coarse coarse f0 fine fine fine fine
+ fine fine fine fine fine fine fine fine fine fine fine out dco
cload out 0 100f
.ic v(xdco.n0)=0
.csparam supply = {vdd}
.csparam expect = 100e6
.csparam step = 50e-12

.control
set num_threads=1
set sourcepath = ( $ROOT/benches )
save out vdd

* FINE 0 AND FINE 1
let floor = 0.7 * expect
ring_period $&floor $&step
if $ring_state = 1
    echo "f_fine0_mhz = $ring_f_mhz"
else
    echo "error: fine_step: no period at fine 0"
    quit 1
end
alter vf0 dc=$&supply
ring_period $&floor $&step
if $ring_state = 1
    echo "f_fine1_mhz = $ring_f_mhz"
else
    echo "error: fine_step: no period at fine 1"
    quit 1
end
.endc
.end
