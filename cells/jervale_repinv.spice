* jervale_repinv: replica bitline detector, raises SAE_RAW
.subckt jervale_repinv RBLR SAE_RAW VDD VSS
XMP SAE_RAW RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ off in standby, long L for leakage
XMN SAE_RAW RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, keeps the trip near VDD/2
.ends
