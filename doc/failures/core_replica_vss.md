# Core: the replica column's VSS joined only through the substrate

| Symptom | Cause | Fix |
|---|---|---|
| Netgen matched the assembled core, but signoff's LVS check failed: the device at (71.685, 89.945), a read-port NMOS of a replica cell, reached the rest of its net only through the well or substrate | The replica's VSS met2 line runs from its bottom edge up through its cells and meets no VSS metal of the neighbouring tiles. The cells' VSS has no met1 rail across the row, the sense rows' VSS lines end 0.5 um short of the replica's line, and the write row's VSS rails end at the replica's edge with nothing to meet | A met3 strap across the precharge row, at half its height, joins the replica's VSS line to the row tiles' VSS line, with a via2 on each. LVS passes. A VSS line carried to the replica's left edge where the sense rows' VSS line ends would let the tiles join by abutment instead |
