* RBL capacitance of a data column and of the replica, from the charge that a ramp draws
Vdd VDD 0 {vdd}
Vref VREF 0 {0.8*vdd}
Rrow ROWOFF 0 1k
Rpchb PCHB VDD 1k
Rsae SAE 0 1k
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k

* RBL down to the replica trip point and back, 0.5 ns each way
Vramp RAMP 0 pwl(0 {vdd} 1n {vdd} 1.5n {vlow} 3n {vlow} 3.5n {vdd} 5n {vdd})

* data column, row 15 storing 0 as in a read of 0
Vcolumn RAMP RBLC 0
Xcol ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ WBL WBLB RBLC PCHB SAE VREF QC VDD 0 jervale_column
CqC QC 0 10f

* replica, driven at its inner RBL node
* The replica's RBL is not a port, so the ramp reaches it by the node name that
* ngspice gives it when the subcircuit is expanded.
Vreplica RAMP xrep.rblr 0
Xrep ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ ROWOFF PCHB SAE_RAW VDD 0 jervale_replica

.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+ v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+ v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
+ v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
+ v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
+ v(xcol.xsense.qi)={vdd} v(xcol.xsense.qib)=0

* KLU, as in the other decks of this bench
.options klu

.control
save v(RAMP) i(Vcolumn) i(Vreplica)
tran 5p 5n
set wr_singlescale
set wr_vecnames
wrdata bitline_charge.dat v(RAMP) i(Vcolumn) i(Vreplica)
.endc
.end
