Band DCO at two codes, mean period over eight periods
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
.csparam supply = {vdd}
.csparam band_a = 0
.csparam coarse_a = 0
.csparam fine_a = 0
.csparam band_b = 0
.csparam coarse_b = 0
.csparam fine_b = 0
.csparam stop = 130e-9

.control
set num_threads=1
save out

* CODE A, THEN CODE B
foreach code 1 2
    if $code = 1
        let band = band_a
        let coarse = coarse_a
        let fine = fine_a
    else
        let band = band_b
        let coarse = coarse_b
        let fine = fine_b
    end
    let level = (band gt 0) * supply
    alter vb0 dc=$&level
    let level = (band gt 1) * supply
    alter vb1 dc=$&level
    let rest = coarse
    foreach bit 0 1 2 3 4
        let level = (rest - 2 * floor(rest / 2)) * supply
        alter vc$bit dc=$&level
        let rest = floor(rest / 2)
    end
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let level = ($bit lt fine) * supply
        alter vf$bit dc=$&level
    end
    tran 50p $&stop
    meas tran t_first when v(out)=0.6 rise=3
    meas tran t_last when v(out)=0.6 rise=11
    let f = 8e-6 / (t_last - t_first)
    if $code = 1
        echo "f_a_mhz = $&f"
    else
        echo "f_b_mhz = $&f"
    end
end
.endc
.end
