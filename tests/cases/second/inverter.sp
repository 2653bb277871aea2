* Base inverter input charge with input and output swept in opposite directions
.lib @LIBRARY@ tt
.temp 27

.subckt base in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
+ ad=0.203 pd=1.98 as=0.406 ps=3.96
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
+ ad=0.406 pd=3.38 as=0.812 ps=6.76
.ends base

vdd vdd 0 dc 1.2
vin in 0 pwl(0 0 100p 0 1.1n 1.2)
vout out 0 pwl(0 1.2 100p 1.2 1.1n 0)
xinv in out vdd 0 base

.control
set num_threads=1
tran 2p 1.2n
meas tran input integ i(vin) from=0 to=1.1n
echo "second corner tt 27 1.2"
echo "second input $&input"
.endc
.end
