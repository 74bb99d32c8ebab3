* jervale_ctrl: input latches, phase timing, write pulse and SAE latch
.subckt jervale_ctrl CLK WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE_RAW WLOFF AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WE_P WWLEN RWLEN RWLD PCHB SAE VDD VSS

* phase clock
* Precharge starts only when CLK is low and WLOFF is high, so a wordline still
* falling after CLK falls holds every bitline. The latches wait for WE_P low as well,
* so DL never changes under an enabled write driver.
XMCBP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ CLK copy for the enable gates
XMCBN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ CLK copy for the enable gates
XMCIP CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two enable gates
XMCIN CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two enable gates
XMOBP WLOFFB WLOFF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two NOR inputs
XMOBN WLOFFB WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPHP1 PHX CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pull-up starts precharge
XMPHP2 PH WLOFFB PHX VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pull-up starts precharge
XMPHN1 PH CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ ends precharge at CLK rising
XMPHN2 PH WLOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ WLOFF low holds precharge off

* latch clocks
* The data latches have their own clock, PRED, which opens only when the coming
* cycle writes (WE high, so WEN low). In a read they keep the last write data and
* their 46 um clock pair stays still. Both clocks fall at CLK rising through one NMOS.
XMP0P1 P0X CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pull-up, opening is not critical
XMP0P2 P0Y WLOFFB P0X VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pull-up, opening is not critical
XMP0P3 PRE0 WE_P P0Y VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pull-up, opening is not critical
XMP0N1 PRE0 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ closes the latches at CLK rising
XMP0N2 PRE0 WLOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds only
XMP0N3 PRE0 WE_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds only
XMPBP PREB PRE0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ five latch gates and 14 um
XMPBN PREB PRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ five latch gates and 14 um
CPREB PREB VSS 2.8f $ wire estimate: 14 um met1 along 5 latches at 0.2 fF/um
CPRE0 PRE0 VSS 2.8f $ wire estimate: 14 um met1 along 5 latches at 0.2 fF/um
XMPDP1 PDX CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, opening is not critical
XMPDP2 PDY WLOFFB PDX VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, opening is not critical
XMPDP3 PDZ WE_P PDY VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, opening is not critical
XMPDP4 PRED WEN PDZ VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, opening is not critical
XMPDN1 PRED CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ closes the data latches at CLK rising
XMPDN2 PRED WLOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds only
XMPDN3 PRED WE_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds only
XMPDN4 PRED WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds only
XMPEP PREDB PRED VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ closes the latch PMOS gates at CLK rising
XMPEN PREDB PRED VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 16 latch gates and 46 um
CPREDB PREDB VSS 9.2f $ wire estimate: 46 um met1 along 16 latches at 0.2 fF/um
CPRED PRED VSS 9.2f $ wire estimate: 46 um met1 along 16 latches at 0.2 fF/um

* precharge
XMPCP PCHB PH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 17 precharge gates and their run
XMPCN PCHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 17 precharge gates and their run

* input latches
* Each input passes an inverter before its transmission gate, which holds the old
* value for one more gate delay after the inputs change 0.3 ns past CLK rising.
* The keeper is clocked from the latch output itself, so there is no separate
* feedback inverter on the storage node.
XMWEIP WEN WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMWEIN WEN WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMWETN WEN PRE0 WEX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMWETP WEN PREB WEX VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMWEFP1 WEFP WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMWEFP2 WEX PRE0 WEFP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMWEFN2 WEX PREB WEFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMWEFN1 WEFN WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMWEOP WEL WEX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ three gates in control
XMWEON WEL WEX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ three gates in control
XMA0IP A0N A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMA0IN A0N A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMA0TN A0N PRE0 A0X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA0TP A0N PREB A0X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA0FP1 A0FP AL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA0FP2 A0X PRE0 A0FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA0FN2 A0X PREB A0FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA0FN1 A0FN AL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA0OP AL0 A0X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ decoder inputs and 20 um
XMA0ON AL0 A0X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ decoder inputs and 20 um
XMA1IP A1N A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMA1IN A1N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMA1TN A1N PRE0 A1X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA1TP A1N PREB A1X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA1FP1 A1FP AL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA1FP2 A1X PRE0 A1FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA1FN2 A1X PREB A1FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA1FN1 A1FN AL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA1OP AL1 A1X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ decoder inputs and 20 um
XMA1ON AL1 A1X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ decoder inputs and 20 um
XMA2IP A2N A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMA2IN A2N A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMA2TN A2N PRE0 A2X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA2TP A2N PREB A2X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA2FP1 A2FP AL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA2FP2 A2X PRE0 A2FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA2FN2 A2X PREB A2FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA2FN1 A2FN AL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA2OP AL2 A2X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ decoder inputs and 20 um
XMA2ON AL2 A2X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ decoder inputs and 20 um
XMA3IP A3N A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMA3IN A3N A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMA3TN A3N PRE0 A3X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA3TP A3N PREB A3X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMA3FP1 A3FP AL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA3FP2 A3X PRE0 A3FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA3FN2 A3X PREB A3FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA3FN1 A3FN AL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMA3OP AL3 A3X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ decoder inputs and 20 um
XMA3ON AL3 A3X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ decoder inputs and 20 um
XMD0IP D0N D0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD0IN D0N D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD0TN D0N PRED D0X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD0TP D0N PREDB D0X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD0FP1 D0FP DL0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD0FP2 D0X PRED D0FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD0FN2 D0X PREDB D0FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD0FN1 D0FN DL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD0OP DL0 D0X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD0ON DL0 D0X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD1IP D1N D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD1IN D1N D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD1TN D1N PRED D1X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD1TP D1N PREDB D1X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD1FP1 D1FP DL1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD1FP2 D1X PRED D1FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD1FN2 D1X PREDB D1FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD1FN1 D1FN DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD1OP DL1 D1X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD1ON DL1 D1X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD2IP D2N D2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD2IN D2N D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD2TN D2N PRED D2X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD2TP D2N PREDB D2X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD2FP1 D2FP DL2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD2FP2 D2X PRED D2FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD2FN2 D2X PREDB D2FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD2FN1 D2FN DL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD2OP DL2 D2X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD2ON DL2 D2X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD3IP D3N D3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD3IN D3N D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD3TN D3N PRED D3X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD3TP D3N PREDB D3X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD3FP1 D3FP DL3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD3FP2 D3X PRED D3FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD3FN2 D3X PREDB D3FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD3FN1 D3FN DL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD3OP DL3 D3X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD3ON DL3 D3X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD4IP D4N D4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD4IN D4N D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD4TN D4N PRED D4X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD4TP D4N PREDB D4X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD4FP1 D4FP DL4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD4FP2 D4X PRED D4FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD4FN2 D4X PREDB D4FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD4FN1 D4FN DL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD4OP DL4 D4X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD4ON DL4 D4X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD5IP D5N D5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD5IN D5N D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD5TN D5N PRED D5X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD5TP D5N PREDB D5X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD5FP1 D5FP DL5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD5FP2 D5X PRED D5FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD5FN2 D5X PREDB D5FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD5FN1 D5FN DL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD5OP DL5 D5X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD5ON DL5 D5X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD6IP D6N D6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD6IN D6N D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD6TN D6N PRED D6X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD6TP D6N PREDB D6X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD6FP1 D6FP DL6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD6FP2 D6X PRED D6FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD6FN2 D6X PREDB D6FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD6FN1 D6FN DL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD6OP DL6 D6X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD6ON DL6 D6X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD7IP D7N D7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD7IN D7N D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD7TN D7N PRED D7X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD7TP D7N PREDB D7X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD7FP1 D7FP DL7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD7FP2 D7X PRED D7FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD7FN2 D7X PREDB D7FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD7FN1 D7FN DL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD7OP DL7 D7X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD7ON DL7 D7X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD8IP D8N D8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD8IN D8N D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD8TN D8N PRED D8X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD8TP D8N PREDB D8X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD8FP1 D8FP DL8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD8FP2 D8X PRED D8FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD8FN2 D8X PREDB D8FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD8FN1 D8FN DL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD8OP DL8 D8X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD8ON DL8 D8X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD9IP D9N D9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD9IN D9N D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD9TN D9N PRED D9X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD9TP D9N PREDB D9X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD9FP1 D9FP DL9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD9FP2 D9X PRED D9FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD9FN2 D9X PREDB D9FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD9FN1 D9FN DL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD9OP DL9 D9X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD9ON DL9 D9X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD10IP D10N D10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD10IN D10N D10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD10TN D10N PRED D10X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD10TP D10N PREDB D10X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD10FP1 D10FP DL10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD10FP2 D10X PRED D10FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD10FN2 D10X PREDB D10FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD10FN1 D10FN DL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD10OP DL10 D10X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD10ON DL10 D10X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD11IP D11N D11 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD11IN D11N D11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD11TN D11N PRED D11X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD11TP D11N PREDB D11X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD11FP1 D11FP DL11 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD11FP2 D11X PRED D11FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD11FN2 D11X PREDB D11FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD11FN1 D11FN DL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD11OP DL11 D11X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD11ON DL11 D11X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD12IP D12N D12 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD12IN D12N D12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD12TN D12N PRED D12X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD12TP D12N PREDB D12X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD12FP1 D12FP DL12 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD12FP2 D12X PRED D12FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD12FN2 D12X PREDB D12FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD12FN1 D12FN DL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD12OP DL12 D12X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD12ON DL12 D12X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD13IP D13N D13 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD13IN D13N D13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD13TN D13N PRED D13X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD13TP D13N PREDB D13X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD13FP1 D13FP DL13 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD13FP2 D13X PRED D13FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD13FN2 D13X PREDB D13FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD13FN1 D13FN DL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD13OP DL13 D13X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD13ON DL13 D13X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD14IP D14N D14 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD14IN D14N D14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD14TN D14N PRED D14X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD14TP D14N PREDB D14X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD14FP1 D14FP DL14 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD14FP2 D14X PRED D14FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD14FN2 D14X PREDB D14FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD14FN1 D14FN DL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD14OP DL14 D14X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD14ON DL14 D14X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
XMD15IP D15N D15 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMD15IN D15N D15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMD15TN D15N PRED D15X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD15TP D15N PREDB D15X VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMD15FP1 D15FP DL15 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD15FP2 D15X PRED D15FP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD15FN2 D15X PREDB D15FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD15FN1 D15FN DL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMD15OP DL15 D15X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ write driver and 64 um
XMD15ON DL15 D15X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ write driver and 64 um
CAL0 AL0 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL1 AL1 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL2 AL2 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL3 AL3 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CDL0 DL0 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL1 DL1 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL2 DL2 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL3 DL3 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL4 DL4 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL5 DL5 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL6 DL6 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL7 DL7 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL8 DL8 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL9 DL9 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL10 DL10 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL11 DL11 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL12 DL12 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL13 DL13 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL14 DL14 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um
CDL15 DL15 VSS 12.8f $ wire estimate: 64 um met1 to the far column at 0.2 fF/um

* write enable
XMWBP WELB WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one NAND input
XMWBN WELB WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMEPN1 WEPB PCHB EPX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair drives the WE_P buffer
XMEPN2 EPX WEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair drives the WE_P buffer
XMEPP1 WEPB PCHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the WE_P buffer
XMEPP2 WEPB WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the WE_P buffer
XMEDP WE_P WEPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 write drivers, about 90 fF
XMEDN WE_P WEPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 write drivers, about 90 fF
CWEP WE_P VSS 12.8f $ wire estimate: 64 um met1 along 16 write drivers at 0.2 fF/um

* write pulse start
XMSN1 SB PCHB SX1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series three
XMSN2 SX1 WEL SX2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series three
XMSN3 SX2 CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series three
XMSP1 SB PCHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one inverter
XMSP2 SB WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one inverter
XMSP3 SB CLKI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one inverter
XMSIP S SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ chain input and one NAND
XMSIN S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ chain input and one NAND

* write pulse delay chain
* Only the rising edge of S is slow (long-L pull-downs into MOS gate loads). Two long
* stages swing less charge than four short ones for the same delay. Both stages are
* reset straight from S, so a short precharge cannot shorten the next pulse.
XMDL1SP DS1 S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ direct reset from S
XMDL1SN DS1 S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow fall sets the pulse width
XMDL1C VSS DS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate load for the delay
XMDL1FP DF1 DS1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores a sharp edge
XMDL1FN DF1 DS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ fast reset
XMDL2SP DS2 DF1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
XMDL2SN DS2 DF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow fall sets the pulse width
XMDL2RP DS2 S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ direct reset from S
XMDL2C VSS DS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate load for the delay
XMDL2FP DF2 DS2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores a sharp edge
XMDL2FN DF2 DS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ fast reset
XMDBP DONEB DF2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one NAND input
XMDBN DONEB DF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
* write wordline enable
XMWWN1 WWLENB S WWX VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair
XMWWN2 WWX DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair
XMWWP1 WWLENB S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the enable buffer
XMWWP2 WWLENB DONEB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the enable buffer
XMWDP WWLEN WWLENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 17 driver gates and 42 um
XMWDN WWLEN WWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 17 driver gates and 42 um
CWWLEN WWLEN VSS 8.5f $ wire estimate: 42.5 um met1 along 17 row drivers at 0.2 fF/um

* read wordline enable, ended by the SAE latch
XMRN1 RWLENB PCHB RX1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series four
XMRN2 RX1 WELB RX2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series four
XMRN3 RX2 CLKI RX3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series four
XMRN4 RX3 SAEQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series four
XMRP1 RWLENB PCHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast end of RWLEN
XMRP2 RWLENB WELB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast end of RWLEN
XMRP3 RWLENB CLKI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast end of RWLEN
XMRP4 RWLENB SAEQB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast end of RWLEN
XMRDP RWLEN RWLENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 18 driver gates and 42 um
XMRDN RWLEN RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 18 driver gates and 42 um
CRWLEN RWLEN VSS 8.5f $ wire estimate: 42.5 um met1 along 17 row drivers at 0.2 fF/um

* replica wordline, built as a row read driver
XMLN1 RWLDB VDD LX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as a row read driver
XMLN2 LX RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ same as a row read driver
XMLP1 RWLDB VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as a row read driver
XMLP2 RWLDB RWLEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as a row read driver
XMLDP RWLD RWLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as a row read driver
XMLDN RWLD RWLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ same as a row read driver
CRWLD RWLD VSS 8.5f $ wire estimate: 42.5 um met1 up the replica column at 0.2 fF/um

* SAE latch, set by the replica and reset in precharge
XMQP1 QX PH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pull-up
XMQP2 SAEQ SAEQB QX VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pull-up
XMQN1 SAEQ PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ reset
XMQN2 SAEQ SAEQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ hold
XMBP1 BX SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pull-up
XMBP2 SAEQB SAEQ BX VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ series pull-up
XMBN1 SAEQB SAE_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast set
XMBN2 SAEQB SAEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ hold

* SAE buffer
XMSA1P SAEX SAEQB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ taper, first stage
XMSA1N SAEX SAEQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ taper, first stage
XMSA2P SAEXB SAEX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper, second stage
XMSA2N SAEXB SAEX VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper, second stage
XMSA3P SAE SAEXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 16 sense amplifier clocks and their run
XMSA3N SAE SAEXB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 16 sense amplifier clocks and their run
.ends
