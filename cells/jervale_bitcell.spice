* jervale_bitcell: 8T cell with a decoupled read port
.subckt jervale_bitcell WWL RWL WBL WBLB RBL VDD VSS

* storage latch
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 cuts off-current 1500x at ff hot
XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 cuts off-current 1500x at ff hot
XMNL Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L for leakage and hold SNM
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L for leakage and hold SNM

* write access
XMAL WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.25 writes better than 0.15
XMAR WBLB WWL QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.25 writes better than 0.15

* read port, RBL falls when Q is 0
XMRD X QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, read current is ample
XMRA RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least RBL load and leakage
.ends
