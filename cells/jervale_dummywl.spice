* jervale_dummywl: dummy wordline pair at the far end of the array, gives WLOFF
.subckt jervale_dummywl WWLEN RWLEN WLOFF VDD VSS

* driver with the row always selected
XDRV VDD WWLEN RWLEN DWWL DRWL VDD VSS jervale_wldrv

* gate load of 17 cells
* Half the write access gates see their source at VSS and half at VDD, as in a row
* that holds data, so the load matches a real row both before and after the channel forms.
XMWLA VSS DWWL VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86  $ 17 access gates, channel side
XMWLB VDD DWWL VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86  $ 17 access gates, source at VDD
XMRLA VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86  $ 17 read access gates
CDWWL DWWL VSS 13.6f $ wire estimate: 68 um met1 across 17 columns at 0.2 fF/um
CDRWL DRWL VSS 13.6f $ wire estimate: 68 um met1 across 17 columns at 0.2 fF/um

* far-end detector
* The NOR is skewed with strong pull-downs, so WLOFF rises only once both lines
* are near ground rather than at half swing.
XMDP1 DX DWWL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak series pull-up lowers the trip point
XMDP2 DOFF DRWL DX VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak series pull-up lowers the trip point
XMDN1 DOFF DWWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down lowers the trip point
XMDN2 DOFF DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-down lowers the trip point

* output buffer
XMB1P DOFFB DOFF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ small first stage
XMB1N DOFFB DOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ small first stage
XMB2P WLOFF DOFFB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the run back to control
XMB2N WLOFF DOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the run back to control
CWLOFF WLOFF VSS 14f $ wire estimate: 70 um met1 back across the array at 0.2 fF/um
.ends
