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

* a column's sense amplifier as input load, held in reset
Xload RBLR VDD VSS LOADQ VDD VSS jervale_sense

* wires
Crblr RBLR VSS 15.5f  $ the drawn column's RBL wiring, all of its coupling taken to ground (signoff extract of jervale_column)
Csae_raw SAE_RAW VSS 4f  $ wire estimate: 20 um to the control block at 0.2 fF/um
Cpchb PCHB VSS 0.8f  $ wire estimate: 4 um across the column at 0.2 fF/um
Crwld RWLD VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl0 RWL0 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl1 RWL1 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl2 RWL2 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl3 RWL3 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl4 RWL4 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl5 RWL5 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl6 RWL6 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl7 RWL7 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl8 RWL8 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl9 RWL9 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl10 RWL10 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl11 RWL11 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl12 RWL12 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl13 RWL13 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl14 RWL14 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Crwl15 RWL15 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
.ends
