* jervale_rowtile: row select and wordline drivers of one row
.subckt jervale_rowtile PL PH WWLEN RWLEN WWL RWL VDD VSS

* row select, SEL high when both predecode lines are high
XMSN1 SB PH SX VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ series pair, one finger in the tile's NMOS row
XMSN2 SX PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ series pair, one finger in the tile's NMOS row
XMSP1 SB PH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMSP2 SB PL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMSIP SEL SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two NAND inputs, one finger in the PMOS row; SEL settles in precharge
XMSIN SEL SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver

* wordline drivers
Xdrv SEL WWLEN RWLEN WWL RWL VDD VSS jervale_wldrv
.ends
