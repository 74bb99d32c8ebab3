* jervale_decoder: two 2-to-4 predecoders, whose lines run up the row tiles
.subckt jervale_decoder A0 A1 A2 A3 PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VDD VSS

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
CL0 PL0 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CL1 PL1 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CL2 PL2 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CL3 PL3 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um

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
CH0 PH0 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CH1 PH1 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CH2 PH2 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um
CH3 PH3 VSS 9.4f $ wire estimate: 47 um met2 up 16 row tiles at 0.2 fF/um

.ends
