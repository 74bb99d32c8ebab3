* jervale_sense: StrongARM sense amplifier and output latch
.subckt jervale_sense RBL VREF SAE Q VDD VSS

* input pair
XMIL DL RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5 um2 gate, long L keeps the drain junction small
XMIR DR VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5 um2 gate, long L keeps the drain junction small

* tail
* A single weak tail lets the pair integrate at low overdrive for about 0.5 ns
* before the latch regenerates, which holds down the latch's share of the offset.
XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, sets the integration time

* cross-coupled latch, OUTL falls when RBL is above VREF
XMNL OUTL OUTR DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate, mismatch held off by the preamplification
XMNR OUTR OUTL DR VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate, mismatch held off by the preamplification
XMPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, acts only after the NMOS pair has decided
XMPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, acts only after the NMOS pair has decided

* reset while SAE is low
* DL and DR must be reset to VDD. Left to charge through the latch devices, they
* stop near VDD less a threshold at levels that depend on the last read, which
* shifted the trip point by over 40 mV after a read of 0.
XMR1 OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby
XMR2 OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby
XMR3 DL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby
XMR4 DR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on in standby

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
