* hold_snm: butterfly of one bit cell at hold, smaller lobe

Vdd VDD 0 {vdd}
Vss VSS 0 0

* hold: wordlines low, bitlines precharged
Rwwl WWL VSS 1k
Rrwl RWL VSS 1k
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k
Rrbl RBL VDD 1k
Cwbl WBL VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um
Cwblb WBLB VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um
Crbl RBL VSS 8.5f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um

X1 WWL RWL WBL WBLB RBL VDD VSS jervale_bitcell

* node forcing
Vsweep SW 0 0
Eq NQ 0 SW 0 {vdd}
Eqb NQB 0 SW 0 {vdd}
Rq x1.q NQ 1m
Rqb x1.qb NQB 1T

.control
set wr_singlescale
set wr_vecnames
save v(x1.q) v(x1.qb)

* Q forced, QB gives the right inverter's curve
dc Vsweep 0 1 0.0025
wrdata snm_q.dat v(x1.q) v(x1.qb)

* Swap the forcing resistors rather than rerun, so both curves come from the
* same mismatch draw.
alter rq = 1e12
alter rqb = 1e-3
dc Vsweep 0 1 0.0025
wrdata snm_qb.dat v(x1.q) v(x1.qb)
.endc
