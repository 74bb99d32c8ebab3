Jervale write column alone, a 1 and then a 0 written through its latch into the far cell of a column
.include ../cells/jervale_bitcell.spice

Vdd VDD 0 {vdd}

* data latch: D changes while PRED is high, the latch closes, and D changes again before the
* write, which must not reach the cell
Vd d_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0 10.5n 0 10.6n {vdd})
Rd d_src D 1k
Vpred pred_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
Rpred pred_src PRED 1k
Vpredb predb_src 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd})
Rpredb predb_src PREDB 1k

* Write driver enable, as the latched WE gives it: up while the latch is open before the
* first write, held through both writes, so the bitlines take the second write's data
* while PRED is high and WWL is low. The far cell's write wordline pulses in each write.
Vwden wden_src 0 pwl(0 0 1n 0 1.1n {vdd} 15n {vdd} 15.1n 0)
Rwden wden_src WDEN 1k
Vwwl wwl_src 0 pwl(0 0 3.3n 0 3.4n {vdd} 6.3n {vdd} 6.4n 0 11.3n 0 11.4n {vdd} 14.3n {vdd} 14.4n 0)
Rwwl wwl_src WWL0 1k
Cwwl WWL0 0 12f  $ wire estimate: 15 more cells' access gates and 60 um of WWL at 0.2 fF/um

Xwcol D PRED PREDB WDEN WBL WBLB VDD 0 jervale_wcol

* the column: 49 um of met2 on each write bitline at 0.2 fF/um, half at each end, and 16 cells
* with word 0 at the far end
Cwbl_near WBL 0 4.9f
Cwblb_near WBLB 0 4.9f
Cwbl_far WBL_FAR 0 4.9f
Cwblb_far WBLB_FAR 0 4.9f
Rwbl WBL WBL_FAR 45  $ 49 um of 0.14 um met2
Rwblb WBLB WBLB_FAR 45
Rrow_off ROWOFF 0 1k
Rrbl RBL VDD 1k
Xcell0 WWL0 ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell1 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell2 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell3 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell4 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell5 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell6 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell7 ROWOFF ROWOFF WBL_FAR WBLB_FAR RBL VDD 0 jervale_bitcell
Xcell8 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell9 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell10 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell11 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell12 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell13 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell14 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell
Xcell15 ROWOFF ROWOFF WBL WBLB RBL VDD 0 jervale_bitcell

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}

.control
save v(VDD) v(xcell0.q)
tran 10p 16n
let vdd_level = v(VDD)[0]
meas tran q_after_one find v(xcell0.q) at=7.5n
meas tran q_after_zero find v(xcell0.q) at=15.9n
let bits_ok = (q_after_one gt 0.9*vdd_level) + (q_after_zero lt 0.1*vdd_level)
echo "bits_ok = $&bits_ok"
.endc
.end
