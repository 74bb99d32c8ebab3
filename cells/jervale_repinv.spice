* jervale_repinv: replica bitline detector, raises SAE_RAW
.subckt jervale_repinv RBLR SAE_RAW VDD VSS
XMP SAE_RAW RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wide, lifts the trip, off in standby
XMN SAE_RAW RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, lifts the trip
* A 2/0.15 PMOS tripped higher, but it leaked 190 nA at ff and 105 C, half the array budget.
.ends
