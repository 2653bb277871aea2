ring_period over the first period alone, on a square wave whose first period is short
* rises of out through 0.6 V at 1.05, 10.05, 20.05, 30.05 ns and every 10 ns on
vdd vdd 0 1.2
vout out 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2 5.1n 0 10n 0 10.1n 1.2 15n 1.2 15.1n 0 20n 0 20.1n 1.2
+ 25n 1.2 25.1n 0 30n 0 30.1n 1.2 35n 1.2 35.1n 0 40n 0 40.1n 1.2 45n 1.2 45.1n 0 50n 0 50.1n 1.2
+ 55n 1.2 55.1n 0 60n 0 60.1n 1.2 65n 1.2 65.1n 0 70n 0 70.1n 1.2 75n 1.2 75.1n 0 80n 0)
rload out 0 1k
.csparam floor = 100e6
.control
set sourcepath = ( $ROOT/benches )
save out vdd
ring_period $&floor 50e-12 1.35 2
echo "state = $ring_state"
echo "rises = $ring_rises"
echo "stop_ns = $ring_stop_ns"
if $ring_state = 1
    echo "f1_mhz = $ring_f1_mhz"
    if $ring_rises >= 3
        echo "f_mhz = $ring_f_mhz"
    end
end
.endc
.end
