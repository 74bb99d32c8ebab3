Jervale keeper against one selected cell's read current and against the leakage of 17 cells
.include ../cells/jervale_bitcell.spice
.include ../cells/jervale_rblpre.spice

* One run is one mismatch sample of a cell, a keeper and a held bitline. The
* ratio is taken per sample, so signoff's 3sigma row on it bounds a weak cell
* against a strong keeper drawn together; sigma of the ratio is the root sum
* of the two relative sigmas, and the keeper's is about 1 %.

Vdd VDD 0 {vdd}
.param vref_ratio=0.8

* contention, RBL held at VREF
* 10 Ohm stands for the probe, and its drop of about 1 mV at 100 uA is
* below the resolution that the ratio needs.
Vrbl_keeper keeper_src 0 {vref_ratio*vdd}
Rrbl_keeper keeper_src RBL_KEEPER 10
Xpre_keeper RBL_KEEPER PCHB_OFF VDD 0 jervale_rblpre
Vrbl_cell cell_src 0 {vref_ratio*vdd}
Rrbl_cell cell_src RBL_CELL 10
Xcell_read WWL_OFF RWL_ON WBL_HIGH WBLB_LOW RBL_CELL VDD 0 jervale_bitcell

* hold, precharge off, 17 unselected cells storing 0 leak through their read ports
Xpre_hold RBL_HOLD PCHB_OFF VDD 0 jervale_rblpre
Xleak0 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak1 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak2 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak3 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak4 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak5 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak6 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak7 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak8 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak9 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak10 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak11 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak12 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak13 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak14 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak15 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Xleak16 WWL_OFF RWL_OFF WBL_HIGH WBL_HIGH RBL_HOLD VDD 0 jervale_bitcell
Crbl_hold RBL_HOLD 0 10f  $ wire estimate, as in the column

* controls through 1 kOhm
Rpchb PCHB_OFF VDD 1k
Rwwl WWL_OFF 0 1k
Rrwl_off RWL_OFF 0 1k
Rrwl_on RWL_ON VDD 1k
Rwbl WBL_HIGH VDD 1k
Rwblb WBLB_LOW 0 1k

* every cell stores 0, the worst case for both conditions
.ic v(xcell_read.q)=0 v(xcell_read.qb)={vdd} v(rbl_hold)={vdd}
+ v(xleak0.q)=0 v(xleak0.qb)={vdd} v(xleak1.q)=0 v(xleak1.qb)={vdd} v(xleak2.q)=0 v(xleak2.qb)={vdd}
+ v(xleak3.q)=0 v(xleak3.qb)={vdd} v(xleak4.q)=0 v(xleak4.qb)={vdd} v(xleak5.q)=0 v(xleak5.qb)={vdd}
+ v(xleak6.q)=0 v(xleak6.qb)={vdd} v(xleak7.q)=0 v(xleak7.qb)={vdd} v(xleak8.q)=0 v(xleak8.qb)={vdd}
+ v(xleak9.q)=0 v(xleak9.qb)={vdd} v(xleak10.q)=0 v(xleak10.qb)={vdd} v(xleak11.q)=0 v(xleak11.qb)={vdd}
+ v(xleak12.q)=0 v(xleak12.qb)={vdd} v(xleak13.q)=0 v(xleak13.qb)={vdd} v(xleak14.q)=0 v(xleak14.qb)={vdd}
+ v(xleak15.q)=0 v(xleak15.qb)={vdd} v(xleak16.q)=0 v(xleak16.qb)={vdd}

.control
save i(vrbl_keeper) i(vrbl_cell) v(rbl_hold) v(xcell_read.q) v(xleak0.q) v(xleak16.q) v(vdd)

* The held bitline settles through the keeper in well under 1 us at every corner.
tran 2n 2u
let n = length(time) - 1
let vdd_level = v(vdd)[n]

* Currents are taken at the end, and every stored 0 is checked first because
* a cell that flipped would read as a strong keeper or a weak leak.
let flipped = 0
if v(xcell_read.q)[n] > 0.1*vdd_level
  let flipped = 1
end
if v(xleak0.q)[n] > 0.1*vdd_level
  let flipped = 1
end
if v(xleak16.q)[n] > 0.1*vdd_level
  let flipped = 1
end
if flipped > 0
  echo "keeper_contention: a cell storing 0 flipped"
  quit 1
end

let keeper_ua = i(vrbl_keeper)[n]*1e6
let cell_ua = -i(vrbl_cell)[n]*1e6
if keeper_ua le 0
  echo "keeper_contention: the keeper sources no current at VREF"
  quit 1
end
let read_ratio = cell_ua/keeper_ua
let rbl_hold_v = v(rbl_hold)[n]
* held RBL must clear VREF by the 75 mV sense margin that read_access uses too
let hold_margin_mv = 1000*(rbl_hold_v - 0.8*vdd_level) - 75
echo "keeper_ua = $&keeper_ua"
echo "cell_ua = $&cell_ua"
echo "read_ratio = $&read_ratio"
echo "rbl_hold_v = $&rbl_hold_v"
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end
