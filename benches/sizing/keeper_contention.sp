Jervale keeper against one cell's read current and against 17 cells' leakage
.include ../../cells/jervale_bitcell.spice
.include ../../cells/jervale_rblpre.spice

* The corner comes from run_keeper.sh, which prepends .lib, .temp and vdd.
Vdd VDD 0 {vdd}

* contention: RBL held at VREF, keeper against one selected cell storing 0
Vrbl_read RBL_READ 0 {0.8*vdd}
Xpre_read RBL_READ VDD VDD 0 jervale_rblpre
Vrbl_cell RBL_CELL 0 {0.8*vdd}
Xcell_read 0 VDD VDD 0 RBL_CELL VDD 0 jervale_bitcell

* hold: precharge off, 17 unselected cells storing 0 leak through their read ports
Xpre_hold RBL_HOLD VDD VDD 0 jervale_rblpre
Xleak1 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak2 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak3 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak4 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak5 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak6 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak7 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak8 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak9 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak10 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak11 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak12 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak13 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak14 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak15 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak16 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell
Xleak17 0 0 VDD VDD RBL_HOLD VDD 0 jervale_bitcell

* every cell stores 0
.ic v(xcell_read.q)=0 v(xcell_read.qb)={vdd}
+ v(xleak1.q)=0 v(xleak1.qb)={vdd} v(xleak2.q)=0 v(xleak2.qb)={vdd} v(xleak3.q)=0 v(xleak3.qb)={vdd}
+ v(xleak4.q)=0 v(xleak4.qb)={vdd} v(xleak5.q)=0 v(xleak5.qb)={vdd} v(xleak6.q)=0 v(xleak6.qb)={vdd}
+ v(xleak7.q)=0 v(xleak7.qb)={vdd} v(xleak8.q)=0 v(xleak8.qb)={vdd} v(xleak9.q)=0 v(xleak9.qb)={vdd}
+ v(xleak10.q)=0 v(xleak10.qb)={vdd} v(xleak11.q)=0 v(xleak11.qb)={vdd} v(xleak12.q)=0 v(xleak12.qb)={vdd}
+ v(xleak13.q)=0 v(xleak13.qb)={vdd} v(xleak14.q)=0 v(xleak14.qb)={vdd} v(xleak15.q)=0 v(xleak15.qb)={vdd}
+ v(xleak16.q)=0 v(xleak16.qb)={vdd} v(xleak17.q)=0 v(xleak17.qb)={vdd}
+ v(rbl_hold)={vdd}

.control
set num_threads=1
tran 1n 2u
let n = length(time) - 1
let keeper_ua = i(vrbl_read)[n]*1e6
let cell_ua = -i(vrbl_cell)[n]*1e6
let ratio = cell_ua/keeper_ua
let hold = v(rbl_hold)[n]
echo "keeper_ua $&keeper_ua cell_ua $&cell_ua ratio $&ratio rbl_hold_v $&hold"
.endc
.end
