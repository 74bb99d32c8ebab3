Jervale sizing: write flip voltage against pull-up length, slow NMOS fast PMOS (fs) -40 C 1.62 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp -40
.param vdd=1.62

* half cell write path, Q starts high and WBL falls
.subckt half WWL WBL WBLB Q QB VDD VSS lpu=1 wpd=0.42 lpd=0.5 wacc=0.42 lacc=0.25
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lpu} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lpu} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
XMAL WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w={wacc} l={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
XMAR WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w={wacc} l={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
.ends

Vdd vdd 0 {vdd}
Vwwl wwl 0 {vdd}
Vwblb wblb 0 {vdd}
* slow ramp, 1 mV per ns
Vwbl wbl 0 pwl(0 {vdd} 10n {vdd} 1630n 0)

* access L 0.25 (chosen) and 0.15
X1 wwl wbl wblb q1 qb1 vdd 0 half lpu=0.15
X2 wwl wbl wblb q2 qb2 vdd 0 half lpu=0.25
X3 wwl wbl wblb q3 qb3 vdd 0 half lpu=0.35
X4 wwl wbl wblb q4 qb4 vdd 0 half lpu=0.5
X5 wwl wbl wblb q5 qb5 vdd 0 half lpu=0.75
X6 wwl wbl wblb q6 qb6 vdd 0 half lpu=1.0
X7 wwl wbl wblb q7 qb7 vdd 0 half lpu=1.5
X8 wwl wbl wblb q8 qb8 vdd 0 half lpu=2.0
X9 wwl wbl wblb q9 qb9 vdd 0 half lpu=0.15 lacc=0.15
X10 wwl wbl wblb q10 qb10 vdd 0 half lpu=0.25 lacc=0.15
X11 wwl wbl wblb q11 qb11 vdd 0 half lpu=0.35 lacc=0.15
X12 wwl wbl wblb q12 qb12 vdd 0 half lpu=0.5 lacc=0.15
X13 wwl wbl wblb q13 qb13 vdd 0 half lpu=0.75 lacc=0.15
X14 wwl wbl wblb q14 qb14 vdd 0 half lpu=1.0 lacc=0.15
X15 wwl wbl wblb q15 qb15 vdd 0 half lpu=1.5 lacc=0.15
X16 wwl wbl wblb q16 qb16 vdd 0 half lpu=2.0 lacc=0.15
.ic v(q1)={vdd} v(q2)={vdd} v(q3)={vdd} v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd} v(q8)={vdd} v(q9)={vdd} v(q10)={vdd} v(q11)={vdd} v(q12)={vdd} v(q13)={vdd} v(q14)={vdd} v(q15)={vdd} v(q16)={vdd}
+ v(qb1)=0 v(qb2)=0 v(qb3)=0 v(qb4)=0 v(qb5)=0 v(qb6)=0 v(qb7)=0 v(qb8)=0 v(qb9)=0 v(qb10)=0 v(qb11)=0 v(qb12)=0 v(qb13)=0 v(qb14)=0 v(qb15)=0 v(qb16)=0

.control
set num_threads=1
save wbl qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
tran 1n 1640n uic
let lengths = vector(8)
compose lengths values 0.15 0.25 0.35 0.5 0.75 1.0 1.5 2.0
let flips = vector(16)
let k = 1
while k <= 16
  meas tran flip find v(wbl) when v(qb{$&k})=0.81 rise=1
  let flips[k-1] = flip*1000
  let k = k + 1
end
echo "lp_um flip_mv_access_l0.25 flip_mv_access_l0.15"
let k = 0
while k < 8
  let lu = lengths[k]
  let a = flips[k]
  let b = flips[k+8]
  echo "$&lu $&a $&b"
  let k = k + 1
end
.endc
.end
