Jervale sizing: hold transfer curves against pull-up and pull-down length, 1.62 V
* hold_snm.py adds the corner and temperature after this line
.param vdd=1.62

* one cell inverter, access device off on its output
.subckt half IN OUT VDD VSS lpu=1 lpd=0.15
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lpu} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lpd} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA VDD VSS OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

Vdd vdd 0 {vdd}
Vin in 0 0
X1 in o1 vdd 0 half lpu=0.5 lpd=0.15
X2 in o2 vdd 0 half lpu=0.35 lpd=0.15
X3 in o3 vdd 0 half lpu=1.0 lpd=0.15
X4 in o4 vdd 0 half lpu=2.0 lpd=0.15
X5 in o5 vdd 0 half lpu=0.5 lpd=0.25
X6 in o6 vdd 0 half lpu=0.5 lpd=0.5
X7 in o7 vdd 0 half lpu=1.0 lpd=0.5
X8 in o8 vdd 0 half lpu=1.0 lpd=1.0

.control
set num_threads=1
set wr_singlescale
dc Vin 0 1.62 0.002
wrdata hold_curves.txt v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8)
.endc
.end
