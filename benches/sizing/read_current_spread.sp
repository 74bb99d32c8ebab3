Jervale read current spread of 30 cells and 30 keepers, with the PDK's mismatch
.include ../../cells/jervale_bitcell.spice
.include ../../cells/jervale_rblpre.spice

* The corner comes from run_spread.sh, which prepends the mismatch section, .temp and vdd.
Vdd VDD 0 {vdd}

* cells storing 0, RWL high, RBL held at VREF; keepers with RBL held at VREF
Vc0 rbl_c0 0 {0.8*vdd}
Xc0 0 VDD VDD 0 rbl_c0 VDD 0 jervale_bitcell
Vk0 rbl_k0 0 {0.8*vdd}
Xk0 rbl_k0 VDD VDD 0 jervale_rblpre
Vc1 rbl_c1 0 {0.8*vdd}
Xc1 0 VDD VDD 0 rbl_c1 VDD 0 jervale_bitcell
Vk1 rbl_k1 0 {0.8*vdd}
Xk1 rbl_k1 VDD VDD 0 jervale_rblpre
Vc2 rbl_c2 0 {0.8*vdd}
Xc2 0 VDD VDD 0 rbl_c2 VDD 0 jervale_bitcell
Vk2 rbl_k2 0 {0.8*vdd}
Xk2 rbl_k2 VDD VDD 0 jervale_rblpre
Vc3 rbl_c3 0 {0.8*vdd}
Xc3 0 VDD VDD 0 rbl_c3 VDD 0 jervale_bitcell
Vk3 rbl_k3 0 {0.8*vdd}
Xk3 rbl_k3 VDD VDD 0 jervale_rblpre
Vc4 rbl_c4 0 {0.8*vdd}
Xc4 0 VDD VDD 0 rbl_c4 VDD 0 jervale_bitcell
Vk4 rbl_k4 0 {0.8*vdd}
Xk4 rbl_k4 VDD VDD 0 jervale_rblpre
Vc5 rbl_c5 0 {0.8*vdd}
Xc5 0 VDD VDD 0 rbl_c5 VDD 0 jervale_bitcell
Vk5 rbl_k5 0 {0.8*vdd}
Xk5 rbl_k5 VDD VDD 0 jervale_rblpre
Vc6 rbl_c6 0 {0.8*vdd}
Xc6 0 VDD VDD 0 rbl_c6 VDD 0 jervale_bitcell
Vk6 rbl_k6 0 {0.8*vdd}
Xk6 rbl_k6 VDD VDD 0 jervale_rblpre
Vc7 rbl_c7 0 {0.8*vdd}
Xc7 0 VDD VDD 0 rbl_c7 VDD 0 jervale_bitcell
Vk7 rbl_k7 0 {0.8*vdd}
Xk7 rbl_k7 VDD VDD 0 jervale_rblpre
Vc8 rbl_c8 0 {0.8*vdd}
Xc8 0 VDD VDD 0 rbl_c8 VDD 0 jervale_bitcell
Vk8 rbl_k8 0 {0.8*vdd}
Xk8 rbl_k8 VDD VDD 0 jervale_rblpre
Vc9 rbl_c9 0 {0.8*vdd}
Xc9 0 VDD VDD 0 rbl_c9 VDD 0 jervale_bitcell
Vk9 rbl_k9 0 {0.8*vdd}
Xk9 rbl_k9 VDD VDD 0 jervale_rblpre
Vc10 rbl_c10 0 {0.8*vdd}
Xc10 0 VDD VDD 0 rbl_c10 VDD 0 jervale_bitcell
Vk10 rbl_k10 0 {0.8*vdd}
Xk10 rbl_k10 VDD VDD 0 jervale_rblpre
Vc11 rbl_c11 0 {0.8*vdd}
Xc11 0 VDD VDD 0 rbl_c11 VDD 0 jervale_bitcell
Vk11 rbl_k11 0 {0.8*vdd}
Xk11 rbl_k11 VDD VDD 0 jervale_rblpre
Vc12 rbl_c12 0 {0.8*vdd}
Xc12 0 VDD VDD 0 rbl_c12 VDD 0 jervale_bitcell
Vk12 rbl_k12 0 {0.8*vdd}
Xk12 rbl_k12 VDD VDD 0 jervale_rblpre
Vc13 rbl_c13 0 {0.8*vdd}
Xc13 0 VDD VDD 0 rbl_c13 VDD 0 jervale_bitcell
Vk13 rbl_k13 0 {0.8*vdd}
Xk13 rbl_k13 VDD VDD 0 jervale_rblpre
Vc14 rbl_c14 0 {0.8*vdd}
Xc14 0 VDD VDD 0 rbl_c14 VDD 0 jervale_bitcell
Vk14 rbl_k14 0 {0.8*vdd}
Xk14 rbl_k14 VDD VDD 0 jervale_rblpre
Vc15 rbl_c15 0 {0.8*vdd}
Xc15 0 VDD VDD 0 rbl_c15 VDD 0 jervale_bitcell
Vk15 rbl_k15 0 {0.8*vdd}
Xk15 rbl_k15 VDD VDD 0 jervale_rblpre
Vc16 rbl_c16 0 {0.8*vdd}
Xc16 0 VDD VDD 0 rbl_c16 VDD 0 jervale_bitcell
Vk16 rbl_k16 0 {0.8*vdd}
Xk16 rbl_k16 VDD VDD 0 jervale_rblpre
Vc17 rbl_c17 0 {0.8*vdd}
Xc17 0 VDD VDD 0 rbl_c17 VDD 0 jervale_bitcell
Vk17 rbl_k17 0 {0.8*vdd}
Xk17 rbl_k17 VDD VDD 0 jervale_rblpre
Vc18 rbl_c18 0 {0.8*vdd}
Xc18 0 VDD VDD 0 rbl_c18 VDD 0 jervale_bitcell
Vk18 rbl_k18 0 {0.8*vdd}
Xk18 rbl_k18 VDD VDD 0 jervale_rblpre
Vc19 rbl_c19 0 {0.8*vdd}
Xc19 0 VDD VDD 0 rbl_c19 VDD 0 jervale_bitcell
Vk19 rbl_k19 0 {0.8*vdd}
Xk19 rbl_k19 VDD VDD 0 jervale_rblpre
Vc20 rbl_c20 0 {0.8*vdd}
Xc20 0 VDD VDD 0 rbl_c20 VDD 0 jervale_bitcell
Vk20 rbl_k20 0 {0.8*vdd}
Xk20 rbl_k20 VDD VDD 0 jervale_rblpre
Vc21 rbl_c21 0 {0.8*vdd}
Xc21 0 VDD VDD 0 rbl_c21 VDD 0 jervale_bitcell
Vk21 rbl_k21 0 {0.8*vdd}
Xk21 rbl_k21 VDD VDD 0 jervale_rblpre
Vc22 rbl_c22 0 {0.8*vdd}
Xc22 0 VDD VDD 0 rbl_c22 VDD 0 jervale_bitcell
Vk22 rbl_k22 0 {0.8*vdd}
Xk22 rbl_k22 VDD VDD 0 jervale_rblpre
Vc23 rbl_c23 0 {0.8*vdd}
Xc23 0 VDD VDD 0 rbl_c23 VDD 0 jervale_bitcell
Vk23 rbl_k23 0 {0.8*vdd}
Xk23 rbl_k23 VDD VDD 0 jervale_rblpre
Vc24 rbl_c24 0 {0.8*vdd}
Xc24 0 VDD VDD 0 rbl_c24 VDD 0 jervale_bitcell
Vk24 rbl_k24 0 {0.8*vdd}
Xk24 rbl_k24 VDD VDD 0 jervale_rblpre
Vc25 rbl_c25 0 {0.8*vdd}
Xc25 0 VDD VDD 0 rbl_c25 VDD 0 jervale_bitcell
Vk25 rbl_k25 0 {0.8*vdd}
Xk25 rbl_k25 VDD VDD 0 jervale_rblpre
Vc26 rbl_c26 0 {0.8*vdd}
Xc26 0 VDD VDD 0 rbl_c26 VDD 0 jervale_bitcell
Vk26 rbl_k26 0 {0.8*vdd}
Xk26 rbl_k26 VDD VDD 0 jervale_rblpre
Vc27 rbl_c27 0 {0.8*vdd}
Xc27 0 VDD VDD 0 rbl_c27 VDD 0 jervale_bitcell
Vk27 rbl_k27 0 {0.8*vdd}
Xk27 rbl_k27 VDD VDD 0 jervale_rblpre
Vc28 rbl_c28 0 {0.8*vdd}
Xc28 0 VDD VDD 0 rbl_c28 VDD 0 jervale_bitcell
Vk28 rbl_k28 0 {0.8*vdd}
Xk28 rbl_k28 VDD VDD 0 jervale_rblpre
Vc29 rbl_c29 0 {0.8*vdd}
Xc29 0 VDD VDD 0 rbl_c29 VDD 0 jervale_bitcell
Vk29 rbl_k29 0 {0.8*vdd}
Xk29 rbl_k29 VDD VDD 0 jervale_rblpre
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd} v(xc16.q)=0 v(xc16.qb)={vdd} v(xc17.q)=0 v(xc17.qb)={vdd} v(xc18.q)=0 v(xc18.qb)={vdd} v(xc19.q)=0 v(xc19.qb)={vdd} v(xc20.q)=0 v(xc20.qb)={vdd} v(xc21.q)=0 v(xc21.qb)={vdd} v(xc22.q)=0 v(xc22.qb)={vdd} v(xc23.q)=0 v(xc23.qb)={vdd} v(xc24.q)=0 v(xc24.qb)={vdd} v(xc25.q)=0 v(xc25.qb)={vdd} v(xc26.q)=0 v(xc26.qb)={vdd} v(xc27.q)=0 v(xc27.qb)={vdd} v(xc28.q)=0 v(xc28.qb)={vdd} v(xc29.q)=0 v(xc29.qb)={vdd}

.control
set num_threads=1
tran 1n 200n
let n = length(time) - 1
let cell = vector(30)
let keeper = vector(30)
let cell[0] = -i(vc0)[n]*1e6
let keeper[0] = i(vk0)[n]*1e6
let cell[1] = -i(vc1)[n]*1e6
let keeper[1] = i(vk1)[n]*1e6
let cell[2] = -i(vc2)[n]*1e6
let keeper[2] = i(vk2)[n]*1e6
let cell[3] = -i(vc3)[n]*1e6
let keeper[3] = i(vk3)[n]*1e6
let cell[4] = -i(vc4)[n]*1e6
let keeper[4] = i(vk4)[n]*1e6
let cell[5] = -i(vc5)[n]*1e6
let keeper[5] = i(vk5)[n]*1e6
let cell[6] = -i(vc6)[n]*1e6
let keeper[6] = i(vk6)[n]*1e6
let cell[7] = -i(vc7)[n]*1e6
let keeper[7] = i(vk7)[n]*1e6
let cell[8] = -i(vc8)[n]*1e6
let keeper[8] = i(vk8)[n]*1e6
let cell[9] = -i(vc9)[n]*1e6
let keeper[9] = i(vk9)[n]*1e6
let cell[10] = -i(vc10)[n]*1e6
let keeper[10] = i(vk10)[n]*1e6
let cell[11] = -i(vc11)[n]*1e6
let keeper[11] = i(vk11)[n]*1e6
let cell[12] = -i(vc12)[n]*1e6
let keeper[12] = i(vk12)[n]*1e6
let cell[13] = -i(vc13)[n]*1e6
let keeper[13] = i(vk13)[n]*1e6
let cell[14] = -i(vc14)[n]*1e6
let keeper[14] = i(vk14)[n]*1e6
let cell[15] = -i(vc15)[n]*1e6
let keeper[15] = i(vk15)[n]*1e6
let cell[16] = -i(vc16)[n]*1e6
let keeper[16] = i(vk16)[n]*1e6
let cell[17] = -i(vc17)[n]*1e6
let keeper[17] = i(vk17)[n]*1e6
let cell[18] = -i(vc18)[n]*1e6
let keeper[18] = i(vk18)[n]*1e6
let cell[19] = -i(vc19)[n]*1e6
let keeper[19] = i(vk19)[n]*1e6
let cell[20] = -i(vc20)[n]*1e6
let keeper[20] = i(vk20)[n]*1e6
let cell[21] = -i(vc21)[n]*1e6
let keeper[21] = i(vk21)[n]*1e6
let cell[22] = -i(vc22)[n]*1e6
let keeper[22] = i(vk22)[n]*1e6
let cell[23] = -i(vc23)[n]*1e6
let keeper[23] = i(vk23)[n]*1e6
let cell[24] = -i(vc24)[n]*1e6
let keeper[24] = i(vk24)[n]*1e6
let cell[25] = -i(vc25)[n]*1e6
let keeper[25] = i(vk25)[n]*1e6
let cell[26] = -i(vc26)[n]*1e6
let keeper[26] = i(vk26)[n]*1e6
let cell[27] = -i(vc27)[n]*1e6
let keeper[27] = i(vk27)[n]*1e6
let cell[28] = -i(vc28)[n]*1e6
let keeper[28] = i(vk28)[n]*1e6
let cell[29] = -i(vc29)[n]*1e6
let keeper[29] = i(vk29)[n]*1e6
let cell_mean = mean(cell)
let keeper_mean = mean(keeper)
let cell_sigma = sqrt(mean((cell - cell_mean)^2))
let keeper_sigma = sqrt(mean((keeper - keeper_mean)^2))
let weak_cell = cell_mean - 3*cell_sigma
let strong_keeper = keeper_mean + 3*keeper_sigma
let ratio = weak_cell/strong_keeper
echo "cell_ua $&cell_mean sigma $&cell_sigma keeper_ua $&keeper_mean sigma $&keeper_sigma weak_over_strong $&ratio"
.endc
.end
