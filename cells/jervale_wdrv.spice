* jervale_wdrv: write driver for one column
.subckt jervale_wdrv D WDEN WBL WBLB VDD VSS

* data complement
XMIP DB D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one pull-down gate
XMIN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a finger of the drawn pull-downs, so their diffusion keeps one width

* pull-downs, D=1 takes WBLB low
* Both sides share one foot, since only one of them conducts. WDEN then sees one
* NMOS gate a column instead of two.
XMBN1 WBLB D NF VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the cell pull-up at fs cold
XMAN1 WBL DB NF VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the cell pull-up at fs cold
XMFN NF WDEN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off through reads, stacked for leakage

* cross-coupled restore
XMXA WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ keeps the idle side high, weak against pull-down
XMXB WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ keeps the idle side high, weak against pull-down

.ends
