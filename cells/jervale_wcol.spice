* jervale_wcol: write column, data latch and write driver under one column
.subckt jervale_wcol D PRED PREDB WDEN WBL WBLB VDD VSS

* data latch, open while PRED is high
* The input inverter ahead of the transmission gate holds the old value one gate
* longer after D changes 0.3 ns past CLK rising.
XMDIP DN D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, adds hold delay
XMDIN DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds hold delay
XMDTN DN PRED DX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMDTP DN PREDB DX VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate
XMDFP1 DFP DL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as wide as the output PMOS beside it, so the drawn diffusion needs no step there
XMDFP2 DX PRED DFP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMDFN2 DX PREDB DFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMDFN1 DFN DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, off while open
XMDOP DL DX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ three driver gates beside it
XMDON DL DX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* write driver
Xdrv DL WDEN WBL WBLB VDD VSS jervale_wdrv
.ends
