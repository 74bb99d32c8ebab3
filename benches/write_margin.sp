* write_margin: bitline voltage that flips the cell, each side in turn

Vdd VDD 0 {vdd}
Vss VSS 0 0

Vwwl NWWL 0 {vdd}
Rwwl NWWL WWL 1k
Rrwl RWL VSS 1k
Rrbl RBL VDD 1k

* The second side starts low, so the cell powers up through its own write port
* in the state that the first side's ramp must flip. Each ramp takes 100 ns,
* slow enough to be quasi-static.
Vfirst NFIRST 0 PWL(0 {vdd} 5n {vdd} 105n 0 106n {vdd})
Vsecond NSECOND 0 PWL(0 0 2n 0 2.1n {vdd} 115n {vdd} 215n 0 216n {vdd})
Rfirst NFIRST WBL 1k
Rsecond NSECOND WBLB 1k
Cwbl WBL VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um
Cwblb WBLB VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um
Crbl RBL VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um

X1 WWL RWL WBL WBLB RBL VDD VSS jervale_bitcell

.control
set wr_singlescale
set wr_vecnames
save v(wbl) v(wblb) v(x1.q) v(x1.qb)
tran 50p 220n 0 50p
wrdata write_margin.dat v(wbl) v(wblb) v(x1.q) v(x1.qb)
.endc
