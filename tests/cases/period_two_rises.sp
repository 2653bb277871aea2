ring_period on a wave that stops after two rises
* rises at 1.05 and 10.05 ns, a fall at 15.05 ns, then low
vdd vdd 0 1.2
vout out 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2 5.1n 0 10n 0 10.1n 1.2 15n 1.2 15.1n 0 80n 0)
rload out 0 1k
.csparam floor = 100e6
.control
set sourcepath = ( $ROOT/benches )
save out vdd
ring_period $&floor 50e-12
echo "state = $ring_state"
echo "rises = $ring_rises"
echo "stop_ns = $ring_stop_ns"
if $ring_state = 1
    echo "f_mhz = $ring_f_mhz"
end
.endc
.end
