* jervale_wdrv: write driver for one column
.subckt jervale_wdrv D WE_P WBL WBLB VDD VSS

* data complement
XMIP DB D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one pull-down gate
XMIN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* pull-downs, D=1 takes WBLB low
* Both sides share one foot, since only one of them conducts. WE_P then sees one
* NMOS gate a column instead of two.
XMBN1 WBLB D NF VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the cell pull-up at fs cold
XMAN1 WBL DB NF VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats the cell pull-up at fs cold
XMFN NF WE_P VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in standby, stacked for leakage

* cross-coupled restore
XMXA WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ keeps the idle side high, weak against pull-down
XMXB WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ keeps the idle side high, weak against pull-down

* hold high while WE_P is low
XMHA WBL WE_P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, the whole precharge phase restores
XMHB WBLB WE_P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, the whole precharge phase restores
.ends
