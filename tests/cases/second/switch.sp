* Switch resistance from the discharge of 1 pF precharged to 50 mV
.lib @LIBRARY@ tt
.temp 27

vdd vdd 0 dc 1.2

* GATE AT VPP
clvt dlvt 0 1p
xlvt dlvt vdd 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
cnative dnative 0 1p
xnative dnative vdd 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* GATE AT 0 V
czero dzero 0 1p
xzero dzero 0 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

.ic v(dlvt)=0.05 v(dnative)=0.05 v(dzero)=0.05

.control
set num_threads=1
tran 10p 40n
meas tran start_lvt find v(dlvt) at=0
meas tran start_native find v(dnative) at=0
meas tran start_zero find v(dzero) at=0
meas tran tau_lvt when v(dlvt)=0.0183940 fall=1
meas tran tau_native when v(dnative)=0.0183940 fall=1
meas tran tau_zero when v(dzero)=0.0183940 fall=1
echo "second corner tt 27 1.2"
echo "second start_lvt $&start_lvt"
echo "second start_native $&start_native"
echo "second start_zero $&start_zero"
echo "second tau_lvt $&tau_lvt"
echo "second tau_native $&tau_native"
echo "second tau_zero $&tau_zero"
.endc
.end
