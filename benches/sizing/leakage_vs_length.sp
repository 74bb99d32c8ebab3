Jervale sizing: off current against channel length, ff 105 C 1.98 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 105
.param vdd=1.98
Vdd vdd 0 {vdd}

* nfet_01v8, Vgs = 0
Vn0 dn0 0 {vdd}
XN0 dn0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn1 dn1 0 {vdd}
XN1 dn1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn2 dn2 0 {vdd}
XN2 dn2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn3 dn3 0 {vdd}
XN3 dn3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn4 dn4 0 {vdd}
XN4 dn4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn5 dn5 0 {vdd}
XN5 dn5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn6 dn6 0 {vdd}
XN6 dn6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn7 dn7 0 {vdd}
XN7 dn7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet_01v8_lvt, Vgs = 0
Vl0 dl0 0 {vdd}
XL0 dl0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl1 dl1 0 {vdd}
XL1 dl1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl2 dl2 0 {vdd}
XL2 dl2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl3 dl3 0 {vdd}
XL3 dl3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl4 dl4 0 {vdd}
XL4 dl4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl5 dl5 0 {vdd}
XL5 dl5 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl6 dl6 0 {vdd}
XL6 dl6 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl7 dl7 0 {vdd}
XL7 dl7 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet_01v8, Vgs = 0
Vp0 dp0 0 0
XP0 dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp1 dp1 0 0
XP1 dp1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp2 dp2 0 0
XP2 dp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp3 dp3 0 0
XP3 dp3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp4 dp4 0 0
XP4 dp4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp5 dp5 0 0
XP5 dp5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp6 dp6 0 0
XP6 dp6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vp7 dp7 0 0
XP7 dp7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
op
echo "l_um nfet_01v8_na nfet_01v8_lvt_na pfet_01v8_na"
let n = -i(Vn0)*1e9
let t = -i(Vl0)*1e9
let p = i(Vp0)*1e9
echo "0.15 $&n $&t $&p"
let n = -i(Vn1)*1e9
let t = -i(Vl1)*1e9
let p = i(Vp1)*1e9
echo "0.25 $&n $&t $&p"
let n = -i(Vn2)*1e9
let t = -i(Vl2)*1e9
let p = i(Vp2)*1e9
echo "0.35 $&n $&t $&p"
let n = -i(Vn3)*1e9
let t = -i(Vl3)*1e9
let p = i(Vp3)*1e9
echo "0.5 $&n $&t $&p"
let n = -i(Vn4)*1e9
let t = -i(Vl4)*1e9
let p = i(Vp4)*1e9
echo "0.75 $&n $&t $&p"
let n = -i(Vn5)*1e9
let t = -i(Vl5)*1e9
let p = i(Vp5)*1e9
echo "1.0 $&n $&t $&p"
let n = -i(Vn6)*1e9
let t = -i(Vl6)*1e9
let p = i(Vp6)*1e9
echo "1.5 $&n $&t $&p"
let n = -i(Vn7)*1e9
let t = -i(Vl7)*1e9
let p = i(Vp7)*1e9
echo "2.0 $&n $&t $&p"
.endc
.end
