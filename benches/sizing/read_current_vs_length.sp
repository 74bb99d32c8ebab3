Jervale sizing: read stack current against length, slow corner -40 C 1.62 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
Vdd vdd 0 {vdd}

* read stack MRA over MRD, both gates high, RBL at VDD
Vn0 rbln0 0 {vdd}
XAn0 rbln0 vdd xn0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn0 xn0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn1 rbln1 0 {vdd}
XAn1 rbln1 vdd xn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn1 xn1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn2 rbln2 0 {vdd}
XAn2 rbln2 vdd xn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn2 xn2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn3 rbln3 0 {vdd}
XAn3 rbln3 vdd xn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn3 xn3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vn4 rbln4 0 {vdd}
XAn4 rbln4 vdd xn4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn4 xn4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl0 rbll0 0 {vdd}
XAl0 rbll0 vdd xl0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDl0 xl0 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl1 rbll1 0 {vdd}
XAl1 rbll1 vdd xl1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDl1 xl1 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl2 rbll2 0 {vdd}
XAl2 rbll2 vdd xl2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDl2 xl2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl3 rbll3 0 {vdd}
XAl3 rbll3 vdd xl3 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDl3 xl3 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vl4 rbll4 0 {vdd}
XAl4 rbll4 vdd xl4 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDl4 xl4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
op
echo "l_um nfet_01v8_ua nfet_01v8_lvt_ua"
let n = -i(Vn0)*1e6
let t = -i(Vl0)*1e6
echo "0.15 $&n $&t"
let n = -i(Vn1)*1e6
let t = -i(Vl1)*1e6
echo "0.18 $&n $&t"
let n = -i(Vn2)*1e6
let t = -i(Vl2)*1e6
echo "0.25 $&n $&t"
let n = -i(Vn3)*1e6
let t = -i(Vl3)*1e6
echo "0.35 $&n $&t"
let n = -i(Vn4)*1e6
let t = -i(Vl4)*1e6
echo "0.5 $&n $&t"
.endc
.end
