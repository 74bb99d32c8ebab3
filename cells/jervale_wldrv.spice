* jervale_wldrv: write and read wordline driver for one row
.subckt jervale_wldrv SEL WWLEN RWLEN WWL RWL VDD VSS

* write wordline gate
XMWN1 WWLB SEL WN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ wide, SEL is static in the cycle
XMWN2 WN WWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ small load on the enable line
XMWP1 WWLB SEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pulls up fast to end the pulse
XMWP2 WWLB WWLEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small load on the enable line

* write wordline driver
XMWDP WWL WWLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ off in standby, long L for leakage
XMWDN WWL WWLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast fall ahead of WLOFF

* read wordline gate
XMRN1 RWLB SEL RN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ wide, SEL is static in the cycle
XMRN2 RN RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ small load on the enable line
XMRP1 RWLB SEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pulls up fast to end the pulse
XMRP2 RWLB RWLEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small load on the enable line

* read wordline driver
XMRDP RWL RWLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ off in standby, long L for leakage
XMRDN RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ fast fall ahead of WLOFF
.ends
