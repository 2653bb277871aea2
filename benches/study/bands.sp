Band DCO schematic, both ends of each band, with lumped wiring on every ring node
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include @NETLIST@
.option reltol=1e-3 klu warn=1

vdd vdd 0 1.2
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vcode code 0 0
xdco vdd vss b0 b1 code code code code code
+ code code code code code code code code code code code code code code code code out dco
cload out 0 100f
cwire0 xdco.n0 0 @WIRE@
cwire1 xdco.n1 0 @WIRE@
cwire2 xdco.n2 0 @WIRE@
cwire3 xdco.n3 0 @WIRE@
cwire4 xdco.n4 0 @WIRE@
.ic v(xdco.n0)=0

.control
set num_threads=1
foreach band 0 1 2
  if $band = 1
    alter vb0 dc=1.2
  end
  if $band = 2
    alter vb1 dc=1.2
  end
  foreach level 0 1.2
    alter vcode dc=$level
    tran 50p 100n
    meas tran t_a when v(out)=0.6 rise=3
    meas tran t_b when v(out)=0.6 rise=4
    meas tran i_avg avg i(vdd) from=t_a to=t_b
    let f_mhz = 1 / (t_b - t_a) / 1e6
    let idd_ua = -i_avg * 1e6
    if $level = 0
      echo "f_zero_mhz_band$band = $&f_mhz"
      echo "idd_zero_ua_band$band = $&idd_ua"
    else
      echo "f_full_mhz_band$band = $&f_mhz"
      echo "idd_full_ua_band$band = $&idd_ua"
    end
  end
end
.endc
.end
