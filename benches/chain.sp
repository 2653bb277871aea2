Band DCO chain of segments from 100 to 150 MHz
.option reltol=1e-3 klu warn=1 noinit

vdd vdd 0 {vdd}
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
vf10 f10 0 0
vf11 f11 0 0
vf12 f12 0 0
vf13 f13 0 0
vf14 f14 0 0
vf15 f15 0 0
xdco vdd vss b0 b1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 out dco
cload out 0 100f
.ic v(xdco.n0)=0

.control
set num_threads=1
set numdgt = 12
set sourcepath = ( $ROOT/benches )
save out vdd
.endc
.end
