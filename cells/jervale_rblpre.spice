* jervale_rblpre: read bitline precharge and keeper
.subckt jervale_rblpre RBL PCHB VDD VSS

* precharge
XMPC RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores RBL well inside the precharge phase

* keeper, released once RBL falls past its inverter
XMKP RBL KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L, loses to one cell by over 20x
XMIP KB RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off in standby, long L for leakage
XMIN KB RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, raises the inverter trip point
.ends
