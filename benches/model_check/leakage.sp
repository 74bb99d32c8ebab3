* standby current of each leaking block on a supply of its own
.param vref_ratio=0.8
Vref VREF 0 {vref_ratio*vdd}

* data cells storing 0 and 1, wordlines low, bitlines precharged
Vcell0 VCELL0 0 {vdd}
Xcell0 0 0 VCELL0 VCELL0 VCELL0 VCELL0 0 jervale_bitcell
Vcell1 VCELL1 0 {vdd}
Xcell1 0 0 VCELL1 VCELL1 VCELL1 VCELL1 0 jervale_bitcell

* column dummy and replica load cells, write port holding QB low
Vtied VTIED 0 {vdd}
Xtied VTIED 0 VTIED 0 VTIED VTIED 0 jervale_bitcell

* replica discharging cell, QB high, RWLD low
Vreplica VREPLICA 0 {vdd}
Xreplica VREPLICA 0 0 VREPLICA VREPLICA VREPLICA 0 jervale_bitcell

* precharge and keeper, precharge on
Vrblpre VRBLPRE 0 {vdd}
Xrblpre VRBLPRE 0 VRBLPRE 0 jervale_rblpre

* sense amplifiers in reset, holding 0 and 1
Vsense0 VSENSE0 0 {vdd}
Xsense0 VSENSE0 VREF 0 QS0 VSENSE0 0 jervale_sense
CqS0 QS0 0 10f
Vsense1 VSENSE1 0 {vdd}
Xsense1 VSENSE1 VREF 0 QS1 VSENSE1 0 jervale_sense
CqS1 QS1 0 10f

* replica inverter, replica RBL precharged
Vrepinv VREPINV 0 {vdd}
Xrepinv VREPINV SAER VREPINV 0 jervale_repinv

* periphery with the clock stopped low and every input low
Vperiphery VPER 0 {vdd}
Rclk CLK 0 1k
Rwe WE 0 1k
Ra0 A0 0 1k
Ra1 A1 0 1k
Ra2 A2 0 1k
Ra3 A3 0 1k
Rd0 D0 0 1k
Rd1 D1 0 1k
Rd2 D2 0 1k
Rd3 D3 0 1k
Rd4 D4 0 1k
Rd5 D5 0 1k
Rd6 D6 0 1k
Rd7 D7 0 1k
Rd8 D8 0 1k
Rd9 D9 0 1k
Rd10 D10 0 1k
Rd11 D11 0 1k
Rd12 D12 0 1k
Rd13 D13 0 1k
Rd14 D14 0 1k
Rd15 D15 0 1k
Rsae_raw SAE_RAW 0 1k
Xctrl CLK WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE_RAW WLOFF
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WE_P WWLEN RWLEN RWLD PCHB SAE VPER 0 jervale_ctrl
Xdec AL0 AL1 AL2 AL3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VPER 0 jervale_decoder
Xdwl WWLEN RWLEN WLOFF VPER 0 jervale_dummywl
Xwl0 SEL0 WWLEN RWLEN WWL0 RWL0 VPER 0 jervale_wldrv
Xwl1 SEL1 WWLEN RWLEN WWL1 RWL1 VPER 0 jervale_wldrv
Xwl2 SEL2 WWLEN RWLEN WWL2 RWL2 VPER 0 jervale_wldrv
Xwl3 SEL3 WWLEN RWLEN WWL3 RWL3 VPER 0 jervale_wldrv
Xwl4 SEL4 WWLEN RWLEN WWL4 RWL4 VPER 0 jervale_wldrv
Xwl5 SEL5 WWLEN RWLEN WWL5 RWL5 VPER 0 jervale_wldrv
Xwl6 SEL6 WWLEN RWLEN WWL6 RWL6 VPER 0 jervale_wldrv
Xwl7 SEL7 WWLEN RWLEN WWL7 RWL7 VPER 0 jervale_wldrv
Xwl8 SEL8 WWLEN RWLEN WWL8 RWL8 VPER 0 jervale_wldrv
Xwl9 SEL9 WWLEN RWLEN WWL9 RWL9 VPER 0 jervale_wldrv
Xwl10 SEL10 WWLEN RWLEN WWL10 RWL10 VPER 0 jervale_wldrv
Xwl11 SEL11 WWLEN RWLEN WWL11 RWL11 VPER 0 jervale_wldrv
Xwl12 SEL12 WWLEN RWLEN WWL12 RWL12 VPER 0 jervale_wldrv
Xwl13 SEL13 WWLEN RWLEN WWL13 RWL13 VPER 0 jervale_wldrv
Xwl14 SEL14 WWLEN RWLEN WWL14 RWL14 VPER 0 jervale_wldrv
Xwl15 SEL15 WWLEN RWLEN WWL15 RWL15 VPER 0 jervale_wldrv
Xwd0 DL0 WE_P WBL0 WBLB0 VPER 0 jervale_wdrv
Xwd1 DL1 WE_P WBL1 WBLB1 VPER 0 jervale_wdrv
Xwd2 DL2 WE_P WBL2 WBLB2 VPER 0 jervale_wdrv
Xwd3 DL3 WE_P WBL3 WBLB3 VPER 0 jervale_wdrv
Xwd4 DL4 WE_P WBL4 WBLB4 VPER 0 jervale_wdrv
Xwd5 DL5 WE_P WBL5 WBLB5 VPER 0 jervale_wdrv
Xwd6 DL6 WE_P WBL6 WBLB6 VPER 0 jervale_wdrv
Xwd7 DL7 WE_P WBL7 WBLB7 VPER 0 jervale_wdrv
Xwd8 DL8 WE_P WBL8 WBLB8 VPER 0 jervale_wdrv
Xwd9 DL9 WE_P WBL9 WBLB9 VPER 0 jervale_wdrv
Xwd10 DL10 WE_P WBL10 WBLB10 VPER 0 jervale_wdrv
Xwd11 DL11 WE_P WBL11 WBLB11 VPER 0 jervale_wdrv
Xwd12 DL12 WE_P WBL12 WBLB12 VPER 0 jervale_wdrv
Xwd13 DL13 WE_P WBL13 WBLB13 VPER 0 jervale_wdrv
Xwd14 DL14 WE_P WBL14 WBLB14 VPER 0 jervale_wdrv
Xwd15 DL15 WE_P WBL15 WBLB15 VPER 0 jervale_wdrv

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xsense0.qi)=0 v(xsense0.qib)={vdd} v(xsense1.qi)={vdd} v(xsense1.qib)=0

* idle currents are taken from a transient, averaged over its last 10 ns
.control
save i(Vcell0) i(Vcell1) i(Vtied) i(Vreplica) i(Vrblpre) i(Vsense0) i(Vsense1) i(Vrepinv) i(Vperiphery)
tran 50p 60n
set wr_singlescale
set wr_vecnames
wrdata leakage.dat i(Vcell0) i(Vcell1) i(Vtied) i(Vreplica) i(Vrblpre) i(Vsense0) i(Vsense1) i(Vrepinv) i(Vperiphery)
.endc
.end
