# Replica bench: measure syntax

The first run of `benches/replica_fire.sp` gave no figure: ngspice stopped with "Syntax error in meas line, missing vector", because the two crossing measures were written as `meas tran NAME find when ...`. A crossing time is `meas tran NAME when v(NODE)=LEVEL rise=1`, without `find`. The run was void, as it should be, since the figure depends on both measures.
