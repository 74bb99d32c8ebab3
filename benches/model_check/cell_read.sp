* read current of one cell storing 0, keeper current and replica trip point, RBL swept
Vdd VDD 0 {vdd}
Vsweep RBL 0 {vdd}

* cell as a replica discharging cell, read wordline high
Vcell RBL RBLC 0
Xcell VDD VDD 0 VDD RBLC VDD 0 jervale_bitcell

* precharge off, keeper free
Vkeep RBL RBLK 0
Xpre RBLK VDD VDD 0 jervale_rblpre

* replica inverter
Xdetect RBL TRIP VDD 0 jervale_repinv

* KLU, as in the other decks of this bench
.options klu

.control
dc Vsweep 0 @vdd@ 2m
set wr_singlescale
set wr_vecnames
wrdata cell_read.dat v(RBL) i(Vcell) i(Vkeep) v(TRIP)
.endc
.end
