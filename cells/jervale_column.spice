* jervale_column: 16 cells, dummy cell, RBL precharge and keeper, sense amplifier
.subckt jervale_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB RBL PCHB SAE VREF Q VDD VSS

* cells, row 0 nearest the sense amplifier
Xcell0 WWL0 RWL0 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell1 WWL1 RWL1 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell2 WWL2 RWL2 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell3 WWL3 RWL3 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell4 WWL4 RWL4 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell5 WWL5 RWL5 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell6 WWL6 RWL6 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell7 WWL7 RWL7 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell8 WWL8 RWL8 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell9 WWL9 RWL9 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell10 WWL10 RWL10 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell11 WWL11 RWL11 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell12 WWL12 RWL12 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell13 WWL13 RWL13 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell14 WWL14 RWL14 WBL WBLB RBL VDD VSS jervale_bitcell
Xcell15 WWL15 RWL15 WBL WBLB RBL VDD VSS jervale_bitcell

* dummy cell held at QB low by its own write port, so its read port stays off
Xdummy VDD VSS VDD VSS RBL VDD VSS jervale_bitcell

* periphery
Xpre RBL PCHB VDD VSS jervale_rblpre
Xsense RBL VREF SAE Q VDD VSS jervale_sense

* bitline and control wires
Crbl RBL VSS 10f  $ wire estimate: 50 um met1 at 0.2 fF/um
Cwbl WBL VSS 8.5f  $ wire estimate: 42.5 um met1 at 0.2 fF/um
Cwblb WBLB VSS 8.5f  $ wire estimate: 42.5 um met1 at 0.2 fF/um
Csae SAE VSS 0.8f  $ wire estimate: 4 um across the column at 0.2 fF/um
Cpchb PCHB VSS 0.8f  $ wire estimate: 4 um across the column at 0.2 fF/um
Cvref VREF VSS 0.8f  $ wire estimate: 4 um across the column at 0.2 fF/um

* wordline segments, one cell width each
Cwwl0 WWL0 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl1 WWL1 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl2 WWL2 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl3 WWL3 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl4 WWL4 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl5 WWL5 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl6 WWL6 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl7 WWL7 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl8 WWL8 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl9 WWL9 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl10 WWL10 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl11 WWL11 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl12 WWL12 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl13 WWL13 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl14 WWL14 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
Cwwl15 WWL15 VSS 0.8f  $ wire estimate: 4 um at 0.2 fF/um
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
