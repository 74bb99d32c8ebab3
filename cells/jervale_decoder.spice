* jervale_decoder: 4-to-16 row decoder, two 2-to-4 predecoders
.subckt jervale_decoder A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS

* address complements
XMIP0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two predecoder inputs
XMIN0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMIP1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two predecoder inputs
XMIN1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMIP2 A2B A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two predecoder inputs
XMIN2 A2B A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMIP3 A3B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two predecoder inputs
XMIN3 A3B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* predecoder A1:A0
XML0N1 PL0B A1B PL0X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML0N2 PL0X A0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML0P1 PL0B A1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML0P2 PL0B A0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML0IP PL0 PL0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XML0IN PL0 PL0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XML1N1 PL1B A1B PL1X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML1N2 PL1X A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML1P1 PL1B A1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML1P2 PL1B A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML1IP PL1 PL1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XML1IN PL1 PL1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XML2N1 PL2B A1 PL2X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML2N2 PL2X A0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML2P1 PL2B A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML2P2 PL2B A0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML2IP PL2 PL2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XML2IN PL2 PL2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XML3N1 PL3B A1 PL3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML3N2 PL3X A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XML3P1 PL3B A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML3P2 PL3B A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XML3IP PL3 PL3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XML3IN PL3 PL3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
CL0 PL0 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CL1 PL1 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CL2 PL2 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CL3 PL3 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um

* predecoder A3:A2
XMH0N1 PH0B A3B PH0X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH0N2 PH0X A2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH0P1 PH0B A3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH0P2 PH0B A2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH0IP PH0 PH0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XMH0IN PH0 PH0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XMH1N1 PH1B A3B PH1X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH1N2 PH1X A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH1P1 PH1B A3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH1P2 PH1B A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH1IP PH1 PH1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XMH1IN PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XMH2N1 PH2B A3 PH2X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH2N2 PH2X A2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH2P1 PH2B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH2P2 PH2B A2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH2IP PH2 PH2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XMH2IN PH2 PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
XMH3N1 PH3B A3 PH3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH3N2 PH3X A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMH3P1 PH3B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH3P2 PH3B A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMH3IP PH3 PH3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ four row gates and 40 um
XMH3IN PH3 PH3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four row gates and 40 um
CH0 PH0 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CH1 PH1 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CH2 PH2 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um
CH3 PH3 VSS 8f $ wire estimate: 40 um met1 along 16 rows at 0.2 fF/um

* row selects
XMS0N1 S0B PH0 S0X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS0N2 S0X PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS0P1 S0B PH0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS0P2 S0B PL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS0IP SEL0 S0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS0IN SEL0 S0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS1N1 S1B PH0 S1X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS1N2 S1X PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS1P1 S1B PH0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS1P2 S1B PL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS1IP SEL1 S1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS1IN SEL1 S1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS2N1 S2B PH0 S2X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS2N2 S2X PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS2P1 S2B PH0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS2P2 S2B PL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS2IP SEL2 S2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS2IN SEL2 S2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS3N1 S3B PH0 S3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS3N2 S3X PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS3P1 S3B PH0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS3P2 S3B PL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS3IP SEL3 S3B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS3IN SEL3 S3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS4N1 S4B PH1 S4X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS4N2 S4X PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS4P1 S4B PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS4P2 S4B PL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS4IP SEL4 S4B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS4IN SEL4 S4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS5N1 S5B PH1 S5X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS5N2 S5X PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS5P1 S5B PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS5P2 S5B PL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS5IP SEL5 S5B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS5IN SEL5 S5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS6N1 S6B PH1 S6X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS6N2 S6X PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS6P1 S6B PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS6P2 S6B PL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS6IP SEL6 S6B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS6IN SEL6 S6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS7N1 S7B PH1 S7X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS7N2 S7X PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS7P1 S7B PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS7P2 S7B PL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS7IP SEL7 S7B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS7IN SEL7 S7B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS8N1 S8B PH2 S8X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS8N2 S8X PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS8P1 S8B PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS8P2 S8B PL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS8IP SEL8 S8B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS8IN SEL8 S8B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS9N1 S9B PH2 S9X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS9N2 S9X PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS9P1 S9B PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS9P2 S9B PL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS9IP SEL9 S9B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS9IN SEL9 S9B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS10N1 S10B PH2 S10X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS10N2 S10X PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS10P1 S10B PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS10P2 S10B PL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS10IP SEL10 S10B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS10IN SEL10 S10B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS11N1 S11B PH2 S11X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS11N2 S11X PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS11P1 S11B PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS11P2 S11B PL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS11IP SEL11 S11B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS11IN SEL11 S11B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS12N1 S12B PH3 S12X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS12N2 S12X PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS12P1 S12B PH3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS12P2 S12B PL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS12IP SEL12 S12B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS12IN SEL12 S12B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS13N1 S13B PH3 S13X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS13N2 S13X PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS13P1 S13B PH3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS13P2 S13B PL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS13IP SEL13 S13B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS13IN SEL13 S13B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS14N1 S14B PH3 S14X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS14N2 S14X PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS14P1 S14B PH3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS14P2 S14B PL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS14IP SEL14 S14B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS14IN SEL14 S14B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
XMS15N1 S15B PH3 S15X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS15N2 S15X PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair
XMS15P1 S15B PH3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS15P2 S15B PL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives one inverter
XMS15IP SEL15 S15B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two NAND inputs in the driver
XMS15IN SEL15 S15B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two NAND inputs in the driver
.ends
