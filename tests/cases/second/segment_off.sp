* Disabled segment: input and output charge with input and output swept in opposite directions
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27

vdd vdd 0 dc 1.2
vin in 0 pwl(0 0 100p 0 1.1n 1.2)
vout out 0 pwl(0 1.2 100p 1.2 1.1n 0)
xseg in out 0 vdd vdd 0 segment

.control
set num_threads=1
tran 2p 1.2n
meas tran input integ i(vin) from=0 to=1.1n
meas tran output integ i(vout) from=0 to=1.1n
echo "second corner tt 27 1.2"
echo "second input $&input"
echo "second output $&output"
.endc
.end
