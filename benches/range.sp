Band DCO range: fastest and slowest code
.option reltol=1e-3 klu warn=1 noinit

vdd vdd 0 {vdd}
vss vss 0 0
vband band 0 {vdd}
vcode code 0 0
xdco vdd vss band band code code code code code
+ code code code code code code code code code code code code code code code code out dco
cload out 0 100f
.ic v(xdco.n0)=0
.csparam supply = {vdd}
.csparam floor_share = 0.7

.control
set num_threads=1
set sourcepath = ( $ROOT/benches )
save out vdd

* expected frequencies and steps of the sized ring, written by murex-tune write
expected

* FASTEST CODE: band 2, coarse and fine 0
let floor = floor_share * expect_fast
ring_period $&floor $&step_fast
echo "range: fastest code, $ring_rises rising crossings in $ring_stop_ns ns"
if $ring_state = 1
    echo "f_max_mhz = $ring_f_mhz"
end
if $ring_state = -1
    echo "error: range: too few periods at the fastest code after the repeat"
    quit 1
end
if $ring_state = 0
    echo "range: the ring stopped at the fastest code, so neither f_max_mhz nor f_min_mhz is printed"
    quit 0
end

* SLOWEST CODE: band 0, coarse and fine full
alter vband dc=0
alter vcode dc=$&supply
let floor = floor_share * expect_slow
ring_period $&floor $&step_slow
echo "range: slowest code, $ring_rises rising crossings in $ring_stop_ns ns"
if $ring_state = 1
    echo "f_min_mhz = $ring_f_mhz"
end
if $ring_state = 0
    echo "range: the ring stopped at the slowest code, so f_min_mhz is not printed"
end
if $ring_state = -1
    echo "error: range: too few periods at the slowest code after the repeat"
    quit 1
end
.endc
.end
