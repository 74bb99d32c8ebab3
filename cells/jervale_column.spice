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

.ends
