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
Rsae_raw SAE_RAW 0 1k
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
Xctrl CLK WE A0 A1 A2 A3 SAE_RAW WLOFF AL0 AL1 AL2 AL3
+ PRED PREDB WDEN WWLEN RWLEN RWLD PCHB SAE VPER 0 jervale_ctrl
Xdec AL0 AL1 AL2 AL3 PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VPER 0 jervale_decoder
Xdwl WWLEN RWLEN WLOFF VPER 0 jervale_dummywl
Xrow0 PL0 PH0 WWLEN RWLEN WWL0 RWL0 VPER 0 jervale_rowtile
Xrow1 PL1 PH0 WWLEN RWLEN WWL1 RWL1 VPER 0 jervale_rowtile
Xrow2 PL2 PH0 WWLEN RWLEN WWL2 RWL2 VPER 0 jervale_rowtile
Xrow3 PL3 PH0 WWLEN RWLEN WWL3 RWL3 VPER 0 jervale_rowtile
Xrow4 PL0 PH1 WWLEN RWLEN WWL4 RWL4 VPER 0 jervale_rowtile
Xrow5 PL1 PH1 WWLEN RWLEN WWL5 RWL5 VPER 0 jervale_rowtile
Xrow6 PL2 PH1 WWLEN RWLEN WWL6 RWL6 VPER 0 jervale_rowtile
Xrow7 PL3 PH1 WWLEN RWLEN WWL7 RWL7 VPER 0 jervale_rowtile
Xrow8 PL0 PH2 WWLEN RWLEN WWL8 RWL8 VPER 0 jervale_rowtile
Xrow9 PL1 PH2 WWLEN RWLEN WWL9 RWL9 VPER 0 jervale_rowtile
Xrow10 PL2 PH2 WWLEN RWLEN WWL10 RWL10 VPER 0 jervale_rowtile
Xrow11 PL3 PH2 WWLEN RWLEN WWL11 RWL11 VPER 0 jervale_rowtile
Xrow12 PL0 PH3 WWLEN RWLEN WWL12 RWL12 VPER 0 jervale_rowtile
Xrow13 PL1 PH3 WWLEN RWLEN WWL13 RWL13 VPER 0 jervale_rowtile
Xrow14 PL2 PH3 WWLEN RWLEN WWL14 RWL14 VPER 0 jervale_rowtile
Xrow15 PL3 PH3 WWLEN RWLEN WWL15 RWL15 VPER 0 jervale_rowtile
Xwcol0 D0 PRED PREDB WDEN WBL0 WBLB0 VPER 0 jervale_wcol
Xwcol1 D1 PRED PREDB WDEN WBL1 WBLB1 VPER 0 jervale_wcol
Xwcol2 D2 PRED PREDB WDEN WBL2 WBLB2 VPER 0 jervale_wcol
Xwcol3 D3 PRED PREDB WDEN WBL3 WBLB3 VPER 0 jervale_wcol
Xwcol4 D4 PRED PREDB WDEN WBL4 WBLB4 VPER 0 jervale_wcol
Xwcol5 D5 PRED PREDB WDEN WBL5 WBLB5 VPER 0 jervale_wcol
Xwcol6 D6 PRED PREDB WDEN WBL6 WBLB6 VPER 0 jervale_wcol
Xwcol7 D7 PRED PREDB WDEN WBL7 WBLB7 VPER 0 jervale_wcol
Xwcol8 D8 PRED PREDB WDEN WBL8 WBLB8 VPER 0 jervale_wcol
Xwcol9 D9 PRED PREDB WDEN WBL9 WBLB9 VPER 0 jervale_wcol
Xwcol10 D10 PRED PREDB WDEN WBL10 WBLB10 VPER 0 jervale_wcol
Xwcol11 D11 PRED PREDB WDEN WBL11 WBLB11 VPER 0 jervale_wcol
Xwcol12 D12 PRED PREDB WDEN WBL12 WBLB12 VPER 0 jervale_wcol
Xwcol13 D13 PRED PREDB WDEN WBL13 WBLB13 VPER 0 jervale_wcol
Xwcol14 D14 PRED PREDB WDEN WBL14 WBLB14 VPER 0 jervale_wcol
Xwcol15 D15 PRED PREDB WDEN WBL15 WBLB15 VPER 0 jervale_wcol

* The write columns' data latches are shut in standby and hold D = 0. Left to the
* operating point at ss, -40 C, their storage nodes settled halfway and drew 3 uA.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xsense0.qi)=0 v(xsense0.qib)={vdd} v(xsense1.qi)={vdd} v(xsense1.qib)=0
+ v(xwcol0.dx)={vdd} v(xwcol1.dx)={vdd} v(xwcol2.dx)={vdd} v(xwcol3.dx)={vdd}
+ v(xwcol4.dx)={vdd} v(xwcol5.dx)={vdd} v(xwcol6.dx)={vdd} v(xwcol7.dx)={vdd}
+ v(xwcol8.dx)={vdd} v(xwcol9.dx)={vdd} v(xwcol10.dx)={vdd} v(xwcol11.dx)={vdd}
+ v(xwcol12.dx)={vdd} v(xwcol13.dx)={vdd} v(xwcol14.dx)={vdd} v(xwcol15.dx)={vdd}

* KLU, as in the other decks of this bench
.options klu

* idle currents are taken from a transient, averaged over its last 10 ns
.control
save i(Vcell0) i(Vcell1) i(Vtied) i(Vreplica) i(Vrblpre) i(Vsense0) i(Vsense1) i(Vrepinv) i(Vperiphery)
tran 50p 60n
set wr_singlescale
set wr_vecnames
wrdata leakage.dat i(Vcell0) i(Vcell1) i(Vtied) i(Vreplica) i(Vrblpre) i(Vsense0) i(Vsense1) i(Vrepinv) i(Vperiphery)
.endc
.end
