Output buffer against its load at ss_hot
.lib @PDK_ROOT@/@PDK@/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include ../../netlist/dcde_paper.spice
.option reltol=1e-4

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pulse(0 1.2 1n 200p 200p 3.1333n 6.6667n)

* STAGE, EVERY CODE AT 0
x1 in o1 mon1 vdd vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dcde_paper

* OUTPUT BUFFER AND LOAD
xbn out mon1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=3.36
+ ad=0.4872 pd=4.52
+ as=0.7308 ps=6.78
xbp out mon1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6.72
+ ad=0.9744 pd=7.88
+ as=1.4616 ps=11.82
cload out 0 20f

.tran 100p 100n 0 100p

.control
set num_threads=1
save v(in) v(out)

* Out follows the inverse of in, so its rise 14 is in period 14, the last whole
* period before 100 ns.
foreach load 20f 50f 100f 300f
  alter cload = $load
  run
  meas tran high_v max v(out) from=80n to=100n
  meas tran low_v min v(out) from=80n to=100n
  meas tran rise_time trig v(out) val=0.12 rise=14 targ v(out) val=1.08 rise=14
  let rise_ps = rise_time * 1e12
  echo "high_v_$load = $&high_v"
  echo "low_v_$load = $&low_v"
  echo "rise_ps_$load = $&rise_ps"
end
.endc
.end
