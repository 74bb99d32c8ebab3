* jervale_ctrl: input latches, phase timing, write pulse and SAE latch
.subckt jervale_ctrl CLK WE A0 A1 A2 A3 SAE_RAW WLOFF AL0 AL1 AL2 AL3 PRED PREDB WDEN WWLEN RWLEN RWLD PCHB SAE VDD VSS

* phase clock
* Precharge starts only when CLK is low and WLOFF is high, so a wordline still
* falling after CLK falls holds every bitline. The latches wait for WE_P low as well,
* so DL and WDEN change only once every wordline is low.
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
* The data latches in the write row have their own clock, PRED, which opens only
* when the coming cycle writes (WE high, so WEN low). In a read they keep the last
* write data and their long clock pair stays still. Both clocks fall at CLK rising
* through one NMOS.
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
XMPEN PREDB PRED VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 16 latch gates and 120 um
CPREDB PREDB VSS 12.4f $ wire estimate: 62 um from the control corner over the row tiles to the write row at 0.2 fF/um; the run along the row is in the write columns
CPRED PRED VSS 12.4f $ wire estimate: 62 um from the control corner over the row tiles to the write row at 0.2 fF/um; the run along the row is in the write columns

* precharge
XMPCP PCHB PH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 17 precharge gates and their run
XMPCN PCHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 17 precharge gates and their run

* WE and address latches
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
CAL0 AL0 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL1 AL1 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL2 AL2 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um
CAL3 AL3 VSS 4f $ wire estimate: 20 um met1 to the decoder at 0.2 fF/um

* write enable
XMWBP WELB WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ one NAND input and the WDEN buffer
XMWBN WELB WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ one NAND input and the WDEN buffer
XMEPN1 WEPB PCHB EPX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair drives the WE_P buffer
XMEPN2 EPX WEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair drives the WE_P buffer
XMEPP1 WEPB PCHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the WE_P buffer
XMEPP2 WEPB WEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the WE_P buffer
XMEDP WE_P WEPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four latch clock gates
XMEDN WE_P WEPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ four latch clock gates

* write driver enable
* WDEN follows the latched WE, so the write drivers take a write's data in the
* precharge phase before it, once WLOFF reports every wordline low, and leave the
* bitlines at the last data through reads instead of restoring both high.
XMDEP WDEN WELB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 driver feet and 120 um
XMDEN WDEN WELB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 driver feet and 120 um
CWDEN WDEN VSS 12.4f $ wire estimate: 62 um from the control corner over the row tiles to the write row at 0.2 fF/um; the run along the row is in the write columns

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
CWWLEN WWLEN VSS 1f $ wire estimate: 5 um to the first row tile at 0.2 fF/um; the run up the rows is in the row tiles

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
CRWLEN RWLEN VSS 1f $ wire estimate: 5 um to the first row tile at 0.2 fF/um; the run up the rows is in the row tiles

* replica wordline, a row read driver with a stronger enable foot and output
XMLN1 RWLDB VDD LX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as a row read driver
XMLN2 LX RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as wide as XMLN1, RWLD leads the rows
XMLP1 RWLDB VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as a row read driver
XMLP2 RWLDB RWLEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as a row read driver
XMLDP RWLD RWLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice a row driver, for the run to the replica column
XMLDN RWLD RWLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ twice a row driver, for the run to the replica column
CRWLD RWLD VSS 12.4f $ wire estimate: 62 um along the foot of the core to the replica column at 0.2 fF/um
CSAE_RAW SAE_RAW VSS 12.4f $ wire estimate: 62 um back from the replica column at 0.2 fF/um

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
