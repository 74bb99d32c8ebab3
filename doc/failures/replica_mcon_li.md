# Replica column: mcon outside its li

The first drawing of `jervale_replica` had one KLayout error, ct.4: the mcon that takes SAE_RAW from the inverter's drains to its met2 line sat 0.055 um below the end of the li strip under it. The strip was extended to cover the mcon. Magic did not report it.
