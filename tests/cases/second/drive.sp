* Drive of one segment beside the base inverter, enabled less disabled
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27

.subckt base in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.4
+ ad=0.203 pd=1.98 as=0.406 ps=3.96
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.8
+ ad=0.406 pd=3.38 as=0.812 ps=6.76
.ends base

vdd vdd 0 dc 1.2

* PULL-DOWN: input and output at vpp
vdn_on odn_on 0 dc 1.2
xbdn_on vdd odn_on vdd 0 base
xsdn_on vdd odn_on vdd 0 vdd 0 segment
vdn_off odn_off 0 dc 1.2
xbdn_off vdd odn_off vdd 0 base
xsdn_off vdd odn_off 0 vdd vdd 0 segment

* PULL-UP: input and output at 0
vup_on oup_on 0 dc 0
xbup_on 0 oup_on vdd 0 base
xsup_on 0 oup_on vdd 0 vdd 0 segment
vup_off oup_off 0 dc 0
xbup_off 0 oup_off vdd 0 base
xsup_off 0 oup_off 0 vdd vdd 0 segment

.control
set num_threads=1
op
let down = i(vdn_off) - i(vdn_on)
let up = i(vup_on) - i(vup_off)
echo "second corner tt 27 1.2"
echo "second down $&down"
echo "second up $&up"
.endc
.end
