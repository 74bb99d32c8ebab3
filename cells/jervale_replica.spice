* jervale_replica: replica column that times SAE
.subckt jervale_replica RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLD PCHB SAE_RAW VDD VSS

* load cells held at QB low, so they only load RBLR like a column's cells
Xcell0 VDD RWL0 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell1 VDD RWL1 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell2 VDD RWL2 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell3 VDD RWL3 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell4 VDD RWL4 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell5 VDD RWL5 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell6 VDD RWL6 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell7 VDD RWL7 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell8 VDD RWL8 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell9 VDD RWL9 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell10 VDD RWL10 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell11 VDD RWL11 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell12 VDD RWL12 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell13 VDD RWL13 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell14 VDD RWL14 VDD VSS RBLR VDD VSS jervale_bitcell
Xcell15 VDD RWL15 VDD VSS RBLR VDD VSS jervale_bitcell

* two discharging cells held at QB high, read on every cycle by RWLD
* The replica bitline falls twice as fast as a data bitline, so SAE fires while
* a column reading 0 is still well above ground.
Xdummy0 VDD RWLD VSS VDD RBLR VDD VSS jervale_bitcell
Xdummy1 VDD RWLD VSS VDD RBLR VDD VSS jervale_bitcell

* periphery
Xpre RBLR PCHB VDD VSS jervale_rblpre
Xdetect RBLR SAE_RAW VDD VSS jervale_repinv

* RBLR carries the gate of a sense amplifier's input device, as a data column's RBL does. In reset
* its drain (DL) and source (TAIL) are both held at VDD, so it is drawn as one 2.5/1.0 NMOS with
* drain and source on VDD in place of the whole amplifier, which would not fit the 3.6 um column.
XMLOAD VDD RBLR VDD VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ XMIL of jervale_sense
.ends
