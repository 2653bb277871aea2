ring_period on a wave that stays low
* no crossing
vdd vdd 0 1.2
vout out 0 dc 0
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
