* Gate capacitance in inversion from the model's own cgg at the operating point
.lib @LIBRARY@ tt
.temp 27

vg g 0 dc 1.2
xc11 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xc12 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1.5 w=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xc21 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=2
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xc22 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1.5 w=2
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
op
echo "second corner tt 27 1.2"
echo "second c11 $&@m.xc11.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "second c12 $&@m.xc12.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "second c21 $&@m.xc21.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "second c22 $&@m.xc22.msky130_fd_pr__nfet_01v8_lvt[cgg]"
.endc
.end
