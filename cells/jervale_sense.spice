* jervale_sense: StrongARM sense amplifier and output latch
.subckt jervale_sense RBL VREF SAE Q VDD VSS

* input pair
XMIL DL RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 gate for the offset budget
XMIR DR VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 gate for the offset budget

* tails
* The weak tail fires first so that the pair builds its difference at low overdrive,
* and the strong one joins about 100 ps later to speed up regeneration.
XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak, keeps the latch mismatch small
XMT2 TAIL SAED VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ late, sets the speed
XMD1P SAEDB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay for the late tail
XMD1N SAEDB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall sets the delay
XMD2P SAED SAEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off in standby, long L for leakage
XMD2N SAED SAEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay for the late tail

* cross-coupled latch, OUTL falls when RBL is above VREF
XMNL OUTL OUTR DL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large gate, its mismatch adds to the offset
XMNR OUTR OUTL DR VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large gate, its mismatch adds to the offset
XMPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large gate, its mismatch adds to the offset
XMPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large gate, its mismatch adds to the offset

* reset while SAE is low
XMR1 OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby
XMR2 OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby
XMR3 DL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the inner nodes too
XMR4 DR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the inner nodes too

* output latch, SET pulls QIB low for a 1 and OUTR pulls it high for a 0
XMSP SET OUTL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in standby, hvt for leakage
XMSN SET OUTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set inverter
XMLD QIB SET VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides the weak hold inverter
XMLU QIB OUTR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides the weak hold inverter, hvt for leakage
XMHP QI QIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold loop
XMHN QI QIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold loop
XMWP QIB QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, loses to the set and reset devices
XMWN QIB QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, loses to the set and reset devices

* output buffer, Q follows QI
XMOP Q QIB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 10 fF, hvt for leakage
XMON Q QIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 10 fF
.ends
