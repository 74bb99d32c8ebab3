* jervale_sense: StrongARM sense amplifier and output latch
.subckt jervale_sense RBL VREF SAE Q VDD VSS

* input pair
XMIL DL RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5 um2 gate for offset
XMIR DR VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 2.5 um2 gate for offset

* tail
* TAIL is held at VDD while SAE is low. Left floating, it passed the fall of
* every bitline reading 0 through the pair into VREF, which moved VREF by about
* 13 mV before SAE.
XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak for offset and read energy; 0.84 um cost 6 uW over the extracted columns

* cross-coupled latch, OUTL falls when RBL is above VREF
XMNL OUTL OUTR DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for offset
XMNR OUTR OUTL DR VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for offset
XMPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ acts only after the NMOS pair has decided
XMPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ acts only after the NMOS pair has decided

* reset while SAE is low
* DL and DR must be reset to VDD, or the trip point remembers the last read.
XMR1 OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 DL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 DR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 TAIL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42  $ drawn as two 0.42 um fingers, one each side of the centre line

* output latch, QI = NAND(OUTL, QIB) and QIB = NAND(OUTR, QI), holds while both are high
* The OUT-gated NMOS sits at the foot of each stack, where its channel is formed
* whatever the stored bit. At the top of the stack its gate load followed the
* last read and gave samples of over 40 mV offset.
XMAP1 QI OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMBP1, for alike loads on OUTL and OUTR; L for standby leakage
XMAP2 QI QIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L, one of the pair leaks in standby
XMAN1 QI QIB QA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAN2 QA OUTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP1 QIB OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.0 um lets QIB rise sooner on a read of 0; L for standby leakage
XMBP2 QIB QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L, one of the pair leaks in standby
XMBN1 QIB QI QB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN2 QB OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Q gate, a copy of QI's NAND2 that drives the output alone, so a read of 1
* passes one gate after OUTL
XMQP1 Q OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 10 fF, L for standby leakage
XMQP2 Q QIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds Q only, long L for leakage
XMQN1 Q QIB QQ VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 10 fF
XMQN2 QQ OUTL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 10 fF

* OUTR carries the same gate load as the Q gate puts on OUTL, as two MOS
* capacitors. A full copy of the gate burnt crowbar current on every read of 0.
XMCP VDD OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN VSS OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
