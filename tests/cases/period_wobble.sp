ring_period on a wobble of 2 mV around vdd/2
* out sits at 0.6 V with a 1 GHz wobble of 1 mV, crossing vdd/2 twice a ns
vdd vdd 0 1.2
vout out 0 sin(0.6 1m 1g)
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
