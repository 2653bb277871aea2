Band DCO schematic, edge times of a ring node at band 0, with lumped wiring on every ring node
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include @NETLIST@
.option reltol=1e-3 klu warn=1

vdd vdd 0 1.2
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vc4 c4 0 0
xdco vdd vss b0 b1 0 0 0 0 c4
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out dco
cload out 0 100f
cwire0 xdco.n0 0 @WIRE@
cwire1 xdco.n1 0 @WIRE@
cwire2 xdco.n2 0 @WIRE@
cwire3 xdco.n3 0 @WIRE@
cwire4 xdco.n4 0 @WIRE@
.ic v(xdco.n0)=0

.control
set num_threads=1
foreach level 0 1.2
  alter vc4 dc=$level
  tran 10p 60n
  meas tran t_a when v(out)=0.6 rise=3
  meas tran t_b when v(out)=0.6 rise=4
  meas tran r10 when v(xdco.n1)=0.12 rise=3
  meas tran r90 when v(xdco.n1)=1.08 rise=3
  meas tran f90 when v(xdco.n1)=1.08 fall=3
  meas tran f10 when v(xdco.n1)=0.12 fall=3
  let f_mhz = 1 / (t_b - t_a) / 1e6
  let rise_ps = (r90 - r10) * 1e12
  let fall_ps = (f10 - f90) * 1e12
  if $level = 0
    echo "f_mhz_c0 = $&f_mhz"
    echo "rise_ps_c0 = $&rise_ps"
    echo "fall_ps_c0 = $&fall_ps"
  else
    echo "f_mhz_c16 = $&f_mhz"
    echo "rise_ps_c16 = $&rise_ps"
    echo "fall_ps_c16 = $&fall_ps"
  end
end
.endc
.end
