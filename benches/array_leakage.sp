Jervale standby leakage of 16 columns and the replica, both data states
.include ../cells/jervale_array.spice

* array supplies, one for each data state
Vdd_one vdd_one 0 {vdd}
Vdd_zero vdd_zero 0 {vdd}

* standby controls: precharge on, every wordline low, SAE low
* Every row is written at once in the first 3 ns, so the cells start from a
* known state. The output latches keep the state of the operating point (Q high,
* the leakier of the two by about 1 %). Firing SAE here instead would leave each
* amplifier's tail to recharge for microseconds through its input pair.
Vlow low_src 0 0
Rlow low_src LOW 1k
Vwwl wwl_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 2.5n {vdd} 2.6n 0)
Rwwl wwl_src WWLW 1k
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance
Cvref VREF 0 130f

* write bitlines, held high in standby
* One side of each pair is low while the rows are written. 100 Ohm stands for
* the 16 write drivers in parallel.

* every cell storing 1
Vwbl_one wbl_src_one 0 {vdd}
Vwblb_one wblb_src_one 0 pwl(0 0 2.8n 0 2.9n {vdd})
Rwbl_one wbl_src_one WBL_one 100
Rwblb_one wblb_src_one WBLB_one 100
Xarray_one WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one WBL_one
+ WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one WBLB_one
+ Q_one0 Q_one1 Q_one2 Q_one3 Q_one4 Q_one5 Q_one6 Q_one7 Q_one8 Q_one9 Q_one10 Q_one11 Q_one12 Q_one13 Q_one14 Q_one15
+ LOW LOW LOW SAE_RAW_one VREF vdd_one 0 jervale_array
Cq_one0 Q_one0 0 10f
Cq_one1 Q_one1 0 10f
Cq_one2 Q_one2 0 10f
Cq_one3 Q_one3 0 10f
Cq_one4 Q_one4 0 10f
Cq_one5 Q_one5 0 10f
Cq_one6 Q_one6 0 10f
Cq_one7 Q_one7 0 10f
Cq_one8 Q_one8 0 10f
Cq_one9 Q_one9 0 10f
Cq_one10 Q_one10 0 10f
Cq_one11 Q_one11 0 10f
Cq_one12 Q_one12 0 10f
Cq_one13 Q_one13 0 10f
Cq_one14 Q_one14 0 10f
Cq_one15 Q_one15 0 10f

* every cell storing 0
Vwbl_zero wbl_src_zero 0 pwl(0 0 2.8n 0 2.9n {vdd})
Vwblb_zero wblb_src_zero 0 {vdd}
Rwbl_zero wbl_src_zero WBL_zero 100
Rwblb_zero wblb_src_zero WBLB_zero 100
Xarray_zero WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW WWLW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero WBL_zero
+ WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero WBLB_zero
+ Q_zero0 Q_zero1 Q_zero2 Q_zero3 Q_zero4 Q_zero5 Q_zero6 Q_zero7 Q_zero8 Q_zero9 Q_zero10 Q_zero11 Q_zero12 Q_zero13 Q_zero14 Q_zero15
+ LOW LOW LOW SAE_RAW_zero VREF vdd_zero 0 jervale_array
Cq_zero0 Q_zero0 0 10f
Cq_zero1 Q_zero1 0 10f
Cq_zero2 Q_zero2 0 10f
Cq_zero3 Q_zero3 0 10f
Cq_zero4 Q_zero4 0 10f
Cq_zero5 Q_zero5 0 10f
Cq_zero6 Q_zero6 0 10f
Cq_zero7 Q_zero7 0 10f
Cq_zero8 Q_zero8 0 10f
Cq_zero9 Q_zero9 0 10f
Cq_zero10 Q_zero10 0 10f
Cq_zero11 Q_zero11 0 10f
Cq_zero12 Q_zero12 0 10f
Cq_zero13 Q_zero13 0 10f
Cq_zero14 Q_zero14 0 10f
Cq_zero15 Q_zero15 0 10f

* group split: one column rebuilt from its schematic leaf cells, a supply for each group
Vcells_one vdd_cells_one 0 {vdd}
Vpre_one vdd_pre_one 0 {vdd}
Vsense_one vdd_sense_one 0 {vdd}
Vwbl_split_one wbl_split_src_one 0 {vdd}
Vwblb_split_one wblb_split_src_one 0 pwl(0 0 2.8n 0 2.9n {vdd})
Rwbl_split_one wbl_split_src_one WBL_SPLIT_one 1k
Rwblb_split_one wblb_split_src_one WBLB_SPLIT_one 1k
Xsplit_one_cell0 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell1 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell2 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell3 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell4 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell5 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell6 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell7 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell8 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell9 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell10 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell11 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell12 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell13 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell14 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_cell15 WWLW LOW WBL_SPLIT_one WBLB_SPLIT_one RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_dummy vdd_cells_one 0 vdd_cells_one 0 RBL_SPLIT_one vdd_cells_one 0 jervale_bitcell
Xsplit_one_pre RBL_SPLIT_one LOW vdd_pre_one 0 jervale_rblpre
Xsplit_one_sense RBL_SPLIT_one VREF LOW Q_SPLIT_one vdd_sense_one 0 jervale_sense
Cq_split_one Q_SPLIT_one 0 10f

Vcells_zero vdd_cells_zero 0 {vdd}
Vpre_zero vdd_pre_zero 0 {vdd}
Vsense_zero vdd_sense_zero 0 {vdd}
Vwbl_split_zero wbl_split_src_zero 0 pwl(0 0 2.8n 0 2.9n {vdd})
Vwblb_split_zero wblb_split_src_zero 0 {vdd}
Rwbl_split_zero wbl_split_src_zero WBL_SPLIT_zero 1k
Rwblb_split_zero wblb_split_src_zero WBLB_SPLIT_zero 1k
Xsplit_zero_cell0 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell1 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell2 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell3 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell4 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell5 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell6 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell7 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell8 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell9 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell10 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell11 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell12 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell13 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell14 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_cell15 WWLW LOW WBL_SPLIT_zero WBLB_SPLIT_zero RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_dummy vdd_cells_zero 0 vdd_cells_zero 0 RBL_SPLIT_zero vdd_cells_zero 0 jervale_bitcell
Xsplit_zero_pre RBL_SPLIT_zero LOW vdd_pre_zero 0 jervale_rblpre
Xsplit_zero_sense RBL_SPLIT_zero VREF LOW Q_SPLIT_zero vdd_sense_zero 0 jervale_sense
Cq_split_zero Q_SPLIT_zero 0 10f

.control
save i(vdd_one) i(vwbl_one) i(vwblb_one) i(vcells_one) i(vpre_one) i(vsense_one) i(vwbl_split_one) i(vwblb_split_one) i(vdd_zero) i(vwbl_zero) i(vwblb_zero) i(vcells_zero) i(vpre_zero) i(vsense_zero) i(vwbl_split_zero) i(vwblb_split_zero)
tran 200p 20n

* supply currents averaged once the transient has settled
meas tran vdd_one_avg avg i(vdd_one) from=10n to=20n
meas tran vwbl_one_avg avg i(vwbl_one) from=10n to=20n
meas tran vwblb_one_avg avg i(vwblb_one) from=10n to=20n
meas tran vcells_one_avg avg i(vcells_one) from=10n to=20n
meas tran vpre_one_avg avg i(vpre_one) from=10n to=20n
meas tran vsense_one_avg avg i(vsense_one) from=10n to=20n
meas tran vwbl_split_one_avg avg i(vwbl_split_one) from=10n to=20n
meas tran vwblb_split_one_avg avg i(vwblb_split_one) from=10n to=20n
meas tran vdd_zero_avg avg i(vdd_zero) from=10n to=20n
meas tran vwbl_zero_avg avg i(vwbl_zero) from=10n to=20n
meas tran vwblb_zero_avg avg i(vwblb_zero) from=10n to=20n
meas tran vcells_zero_avg avg i(vcells_zero) from=10n to=20n
meas tran vpre_zero_avg avg i(vpre_zero) from=10n to=20n
meas tran vsense_zero_avg avg i(vsense_zero) from=10n to=20n
meas tran vwbl_split_zero_avg avg i(vwbl_split_zero) from=10n to=20n
meas tran vwblb_split_zero_avg avg i(vwblb_split_zero) from=10n to=20n

let total_one = -1e9*(vdd_one_avg + vwbl_one_avg + vwblb_one_avg)
let total_zero = -1e9*(vdd_zero_avg + vwbl_zero_avg + vwblb_zero_avg)
let worst = total_one
if total_zero > total_one
  let worst = total_zero
end
let leak_na_per_bit = worst/256
echo "leak_na_per_bit = $&leak_na_per_bit"
echo "leak_total_one_na = $&total_one"
echo "leak_total_zero_na = $&total_zero"

* groups, the split column scaled to 16 columns, the replica as what is left
let cells_one = -16e9*(vcells_one_avg + vwbl_split_one_avg + vwblb_split_one_avg)
let pre_one = -16e9*vpre_one_avg
let sense_one = -16e9*vsense_one_avg
let replica_one = total_one - cells_one - pre_one - sense_one
echo "leak_cells_one_na = $&cells_one"
echo "leak_pre_one_na = $&pre_one"
echo "leak_sense_one_na = $&sense_one"
echo "leak_replica_one_na = $&replica_one"
let cells_zero = -16e9*(vcells_zero_avg + vwbl_split_zero_avg + vwblb_split_zero_avg)
let pre_zero = -16e9*vpre_zero_avg
let sense_zero = -16e9*vsense_zero_avg
let replica_zero = total_zero - cells_zero - pre_zero - sense_zero
echo "leak_cells_zero_na = $&cells_zero"
echo "leak_pre_zero_na = $&pre_zero"
echo "leak_sense_zero_na = $&sense_zero"
echo "leak_replica_zero_na = $&replica_zero"
.endc
.end
