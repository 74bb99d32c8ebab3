* ctrl_timing: control, decoder, wordline and write drivers through write, read, write, read

* supply
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* clock, 50 MHz, first rising edge at 10 ns
VCLK CLKS VSS PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK CLKS CLK 1k

* inputs launched 0.3 ns after CLK rising
* Cycle 1 writes 0x5555 to word 0 and cycle 2 reads it. Cycle 3 writes 0xAAAA to word 1
* and cycle 4 reads it. D and A0 are arranged so some latch output moves after every cycle.
VWE WES VSS PWL(0 {vdd} 10.3n {vdd} 10.4n 0 30.3n 0 30.4n {vdd} 50.3n {vdd} 50.4n 0)
VA0 A0S VSS PWL(0 0 30.3n 0 30.4n {vdd} 70.3n {vdd} 70.4n 0)
VDE DES VSS PWL(0 {vdd} 10.3n {vdd} 10.4n 0 50.3n 0 50.4n {vdd} 70.3n {vdd} 70.4n 0)
VDO DOS VSS PWL(0 0 10.3n 0 10.4n {vdd} 50.3n {vdd} 50.4n 0 70.3n 0 70.4n {vdd})
RWE WES WE 1k
RA0 A0S A0 1k
RA1 VSS A1 1k
RA2 VSS A2 1k
RA3 VSS A3 1k
RD0 DES D0 1k
RD1 DOS D1 1k
RD2 DES D2 1k
RD3 DOS D3 1k
RD4 DES D4 1k
RD5 DOS D5 1k
RD6 DES D6 1k
RD7 DOS D7 1k
RD8 DES D8 1k
RD9 DOS D9 1k
RD10 DES D10 1k
RD11 DOS D11 1k
RD12 DES D12 1k
RD13 DOS D13 1k
RD14 DES D14 1k
RD15 DOS D15 1k

* blocks
XCTRL CLK WE A0 A1 A2 A3 SAE_RAW WLOFF AL0 AL1 AL2 AL3 PRED PREDB WDEN WWLEN RWLEN RWLD PCHB SAE VDD VSS jervale_ctrl
XDEC AL0 AL1 AL2 AL3 PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 VDD VSS jervale_decoder
XROW0 PL0 PH0 WWLEN RWLEN WWL0 RWL0 VDD VSS jervale_rowtile
XROW1 PL1 PH0 WWLEN RWLEN WWL1 RWL1 VDD VSS jervale_rowtile
XROW2 PL2 PH0 WWLEN RWLEN WWL2 RWL2 VDD VSS jervale_rowtile
XROW3 PL3 PH0 WWLEN RWLEN WWL3 RWL3 VDD VSS jervale_rowtile
XROW4 PL0 PH1 WWLEN RWLEN WWL4 RWL4 VDD VSS jervale_rowtile
XROW5 PL1 PH1 WWLEN RWLEN WWL5 RWL5 VDD VSS jervale_rowtile
XROW6 PL2 PH1 WWLEN RWLEN WWL6 RWL6 VDD VSS jervale_rowtile
XROW7 PL3 PH1 WWLEN RWLEN WWL7 RWL7 VDD VSS jervale_rowtile
XROW8 PL0 PH2 WWLEN RWLEN WWL8 RWL8 VDD VSS jervale_rowtile
XROW9 PL1 PH2 WWLEN RWLEN WWL9 RWL9 VDD VSS jervale_rowtile
XROW10 PL2 PH2 WWLEN RWLEN WWL10 RWL10 VDD VSS jervale_rowtile
XROW11 PL3 PH2 WWLEN RWLEN WWL11 RWL11 VDD VSS jervale_rowtile
XROW12 PL0 PH3 WWLEN RWLEN WWL12 RWL12 VDD VSS jervale_rowtile
XROW13 PL1 PH3 WWLEN RWLEN WWL13 RWL13 VDD VSS jervale_rowtile
XROW14 PL2 PH3 WWLEN RWLEN WWL14 RWL14 VDD VSS jervale_rowtile
XROW15 PL3 PH3 WWLEN RWLEN WWL15 RWL15 VDD VSS jervale_rowtile
XDUMMY WWLEN RWLEN WLOFF VDD VSS jervale_dummywl
XWD0 D0 PRED PREDB WDEN WBL0 WBLB0 VDD VSS jervale_wcol
XWD1 D1 PRED PREDB WDEN WBL1 WBLB1 VDD VSS jervale_wcol
XWD2 D2 PRED PREDB WDEN WBL2 WBLB2 VDD VSS jervale_wcol
XWD3 D3 PRED PREDB WDEN WBL3 WBLB3 VDD VSS jervale_wcol
XWD4 D4 PRED PREDB WDEN WBL4 WBLB4 VDD VSS jervale_wcol
XWD5 D5 PRED PREDB WDEN WBL5 WBLB5 VDD VSS jervale_wcol
XWD6 D6 PRED PREDB WDEN WBL6 WBLB6 VDD VSS jervale_wcol
XWD7 D7 PRED PREDB WDEN WBL7 WBLB7 VDD VSS jervale_wcol
XWD8 D8 PRED PREDB WDEN WBL8 WBLB8 VDD VSS jervale_wcol
XWD9 D9 PRED PREDB WDEN WBL9 WBLB9 VDD VSS jervale_wcol
XWD10 D10 PRED PREDB WDEN WBL10 WBLB10 VDD VSS jervale_wcol
XWD11 D11 PRED PREDB WDEN WBL11 WBLB11 VDD VSS jervale_wcol
XWD12 D12 PRED PREDB WDEN WBL12 WBLB12 VDD VSS jervale_wcol
XWD13 D13 PRED PREDB WDEN WBL13 WBLB13 VDD VSS jervale_wcol
XWD14 D14 PRED PREDB WDEN WBL14 WBLB14 VDD VSS jervale_wcol
XWD15 D15 PRED PREDB WDEN WBL15 WBLB15 VDD VSS jervale_wcol

* wordline loads, 17 cells and 68 um of wire a row
XLWA0 VSS WWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB0 VDD WWL0 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL0 WWL0 VSS 13.6f
CRWL0 RWL0 VSS 13.6f
XLWA1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB1 VDD WWL1 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL1 WWL1 VSS 13.6f
CRWL1 RWL1 VSS 13.6f
XLWA2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB2 VDD WWL2 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL2 WWL2 VSS 13.6f
CRWL2 RWL2 VSS 13.6f
XLWA3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB3 VDD WWL3 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL3 WWL3 VSS 13.6f
CRWL3 RWL3 VSS 13.6f
XLWA4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB4 VDD WWL4 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL4 WWL4 VSS 13.6f
CRWL4 RWL4 VSS 13.6f
XLWA5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB5 VDD WWL5 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR5 VSS RWL5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL5 WWL5 VSS 13.6f
CRWL5 RWL5 VSS 13.6f
XLWA6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB6 VDD WWL6 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR6 VSS RWL6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL6 WWL6 VSS 13.6f
CRWL6 RWL6 VSS 13.6f
XLWA7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB7 VDD WWL7 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR7 VSS RWL7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL7 WWL7 VSS 13.6f
CRWL7 RWL7 VSS 13.6f
XLWA8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB8 VDD WWL8 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR8 VSS RWL8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL8 WWL8 VSS 13.6f
CRWL8 RWL8 VSS 13.6f
XLWA9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB9 VDD WWL9 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR9 VSS RWL9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL9 WWL9 VSS 13.6f
CRWL9 RWL9 VSS 13.6f
XLWA10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB10 VDD WWL10 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR10 VSS RWL10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL10 WWL10 VSS 13.6f
CRWL10 RWL10 VSS 13.6f
XLWA11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB11 VDD WWL11 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR11 VSS RWL11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL11 WWL11 VSS 13.6f
CRWL11 RWL11 VSS 13.6f
XLWA12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB12 VDD WWL12 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR12 VSS RWL12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL12 WWL12 VSS 13.6f
CRWL12 RWL12 VSS 13.6f
XLWA13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB13 VDD WWL13 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR13 VSS RWL13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL13 WWL13 VSS 13.6f
CRWL13 RWL13 VSS 13.6f
XLWA14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB14 VDD WWL14 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR14 VSS RWL14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL14 WWL14 VSS 13.6f
CRWL14 RWL14 VSS 13.6f
XLWA15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLWB15 VDD WWL15 VDD VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
XLR15 VSS RWL15 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWWL15 WWL15 VSS 13.6f
CRWL15 RWL15 VSS 13.6f

* write bitline loads, 50 um of wire and 17 access drains a column
CWBL0 WBL0 VSS 12f
CWBLB0 WBLB0 VSS 12f
CWBL1 WBL1 VSS 12f
CWBLB1 WBLB1 VSS 12f
CWBL2 WBL2 VSS 12f
CWBLB2 WBLB2 VSS 12f
CWBL3 WBL3 VSS 12f
CWBLB3 WBLB3 VSS 12f
CWBL4 WBL4 VSS 12f
CWBLB4 WBLB4 VSS 12f
CWBL5 WBL5 VSS 12f
CWBLB5 WBLB5 VSS 12f
CWBL6 WBL6 VSS 12f
CWBLB6 WBLB6 VSS 12f
CWBL7 WBL7 VSS 12f
CWBLB7 WBLB7 VSS 12f
CWBL8 WBL8 VSS 12f
CWBLB8 WBLB8 VSS 12f
CWBL9 WBL9 VSS 12f
CWBLB9 WBLB9 VSS 12f
CWBL10 WBL10 VSS 12f
CWBLB10 WBLB10 VSS 12f
CWBL11 WBL11 VSS 12f
CWBLB11 WBLB11 VSS 12f
CWBL12 WBL12 VSS 12f
CWBLB12 WBLB12 VSS 12f
CWBL13 WBL13 VSS 12f
CWBLB13 WBLB13 VSS 12f
CWBL14 WBL14 VSS 12f
CWBLB14 WBLB14 VSS 12f
CWBL15 WBL15 VSS 12f
CWBLB15 WBLB15 VSS 12f

* cells that show the writes, rows 0 and 1 of columns 0 and 1
XC0R0 WWL0 RWL0 WBL0 WBLB0 VDD VDD VSS jervale_bitcell
XC0R1 WWL1 RWL1 WBL0 WBLB0 VDD VDD VSS jervale_bitcell
XC1R0 WWL0 RWL0 WBL1 WBLB1 VDD VDD VSS jervale_bitcell
XC1R1 WWL1 RWL1 WBL1 WBLB1 VDD VDD VSS jervale_bitcell
.ic v(xc0r0.q)=0 v(xc0r0.qb)={vdd} v(xc0r1.q)={vdd} v(xc0r1.qb)=0
.ic v(xc1r0.q)={vdd} v(xc1r0.qb)=0 v(xc1r1.q)=0 v(xc1r1.qb)={vdd}

* precharge state of the control loops
* Newton from zero does not settle the phase loop (PH, PCHB, the enables, the dummy
* wordline, WLOFF) or the SAE latch and its buffer, and at fs the operating point fell
* through gmin and source stepping to ngspice's transient fallback. These guesses are
* the state with CLK low, which is the only DC solution, so the figures do not move.
.nodeset v(xctrl.ph)={vdd} v(pchb)=0 v(xdummy.doff)={vdd} v(xdummy.doffb)=0
.nodeset v(wloff)={vdd} v(xctrl.wloffb)=0
.nodeset v(xctrl.saeq)=0 v(xctrl.saeqb)={vdd} v(xctrl.saex)=0 v(xctrl.saexb)={vdd} v(sae)=0

* precharge and sense clock loads: 17 precharge gates, 16 sense amplifier clocks, wire
XLPCH VDD PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
CPCHB PCHB VSS 13.6f
XLSAN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLSAP VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=26.9 l=0.15 ad=7.801 as=7.801 pd=54.38 ps=54.38
CSAE SAE VSS 12.8f
XLRD VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica stand-in
* SAE_RAW is a delayed copy of RWLD, so it also falls back once RWLD ends,
* as the replica bitline does when its keeper recovers.
RREP RWLD REP 20k
CREP REP VSS 20f
XRP1 REPB REP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN1 REPB REP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 SAE_RAW REPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRN2 SAE_RAW REPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.tran 10p 89n
.control
save vdd clk sae rwld sae_raw wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 al0 al1 al2 al3 xwd0.dl xwd1.dl xwd2.dl xwd3.dl xwd4.dl xwd5.dl xwd6.dl xwd7.dl xwd8.dl xwd9.dl xwd10.dl xwd11.dl xwd12.dl xwd13.dl xwd14.dl xwd15.dl xc0r0.q xc0r1.q xc1r0.q xc1r1.q
run
set wr_singlescale
set wr_vecnames
wrdata ctrl_timing.dat v(vdd) v(clk) v(sae) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15) v(al0) v(al1) v(al2) v(al3) v(xwd0.dl) v(xwd1.dl) v(xwd2.dl) v(xwd3.dl) v(xwd4.dl) v(xwd5.dl) v(xwd6.dl) v(xwd7.dl) v(xwd8.dl) v(xwd9.dl) v(xwd10.dl) v(xwd11.dl) v(xwd12.dl) v(xwd13.dl) v(xwd14.dl) v(xwd15.dl)

* stored values at the end, 1 0 0 1 expected in q00 q01 q10 q11 (column, row)
meas tran q00 find v(xc0r0.q) at=88n
meas tran q01 find v(xc0r1.q) at=88n
meas tran q10 find v(xc1r0.q) at=88n
meas tran q11 find v(xc1r1.q) at=88n
let half = v(vdd)[0] / 2
let cells_ok = (q00 gt half) + (q01 lt half) + (q10 lt half) + (q11 gt half)
print cells_ok
.endc
