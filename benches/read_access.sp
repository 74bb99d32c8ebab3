Jervale read access of row 15, both stored values, through the row driver and SAE latch

* supply and reference
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance
Cvref VREF 0 130f

* one read of word 15, CLK rising at 10 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src CLK 1k
Rwe WE 0 1k
Ra0 A0 VDD 1k
Ra1 A1 VDD 1k
Ra2 A2 VDD 1k
Ra3 A3 VDD 1k

Xctrl CLK WE A0 A1 A2 A3 SAE_RAW WLOFF AL0 AL1 AL2 AL3
+ PRED PREDB WDEN WWLEN RWLEN RWLD PCHB SAE VDD 0 jervale_ctrl
Xwlend WWLEN RWLEN WLOFF VDD 0 jervale_dummywl

* row 15 tile with both predecode lines settled high, as the decoder leaves them in precharge
Rsel SEL15 VDD 1k
Xrow15 SEL15 SEL15 WWLEN RWLEN WWL15 RWL15 VDD 0 jervale_rowtile

* the rest of row 15: 14 more columns, gates and wire
Xload0 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload1 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload2 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload3 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload4 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload5 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload6 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload7 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload8 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload9 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload10 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload11 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload12 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Xload13 WWL15 RWL15 VDD VDD rbl_load VDD 0 jervale_bitcell
Rrbl_load rbl_load VDD 1k
Crwl_run RWL15 0 11.2f  $ wire estimate: 14 cells of 4 um at 0.2 fF/um
Cwwl_run WWL15 0 11.2f  $ wire estimate: 14 cells of 4 um at 0.2 fF/um

* These cells store 1, so their read pull-downs are off; RWL15 to SAE is then a
* few ps longer than with every cell storing 0, and so is the access time.
* Without this line their state was the solver's choice.
.ic v(xload0.q)={vdd} v(xload0.qb)=0 v(xload1.q)={vdd} v(xload1.qb)=0 v(xload2.q)={vdd} v(xload2.qb)=0 v(xload3.q)={vdd} v(xload3.qb)=0
+ v(xload4.q)={vdd} v(xload4.qb)=0 v(xload5.q)={vdd} v(xload5.qb)=0 v(xload6.q)={vdd} v(xload6.qb)=0 v(xload7.q)={vdd} v(xload7.qb)=0
+ v(xload8.q)={vdd} v(xload8.qb)=0 v(xload9.q)={vdd} v(xload9.qb)=0 v(xload10.q)={vdd} v(xload10.qb)=0 v(xload11.q)={vdd} v(xload11.qb)=0
+ v(xload12.q)={vdd} v(xload12.qb)=0 v(xload13.q)={vdd} v(xload13.qb)=0

* idle rows and write bitlines
Rrow_off ROWOFF 0 1k
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k

* the two columns under test, A reads a 1 and B reads a 0
XcolA ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF WWL15
+ ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF RWL15
+ WBL WBLB RBLA PCHB SAE VREF QA VDD 0 jervale_column
XcolB ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF WWL15
+ ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF RWL15
+ WBL WBLB RBLB PCHB SAE VREF QB VDD 0 jervale_column

* 14 more sense amplifiers on SAE
Xsa_load0 VDD VREF SAE q_load0 VDD 0 jervale_sense
Xsa_load1 VDD VREF SAE q_load1 VDD 0 jervale_sense
Xsa_load2 VDD VREF SAE q_load2 VDD 0 jervale_sense
Xsa_load3 VDD VREF SAE q_load3 VDD 0 jervale_sense
Xsa_load4 VDD VREF SAE q_load4 VDD 0 jervale_sense
Xsa_load5 VDD VREF SAE q_load5 VDD 0 jervale_sense
Xsa_load6 VDD VREF SAE q_load6 VDD 0 jervale_sense
Xsa_load7 VDD VREF SAE q_load7 VDD 0 jervale_sense
Xsa_load8 VDD VREF SAE q_load8 VDD 0 jervale_sense
Xsa_load9 VDD VREF SAE q_load9 VDD 0 jervale_sense
Xsa_load10 VDD VREF SAE q_load10 VDD 0 jervale_sense
Xsa_load11 VDD VREF SAE q_load11 VDD 0 jervale_sense
Xsa_load12 VDD VREF SAE q_load12 VDD 0 jervale_sense
Xsa_load13 VDD VREF SAE q_load13 VDD 0 jervale_sense

Xrep ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF RWL15
+ RWLD PCHB SAE_RAW VDD 0 jervale_replica

CqA QA 0 10f
CqB QB 0 10f

* stored data, row 15 against the rest of its column, and the last read opposite
.ic v(xcolA.xcell0.q)={0} v(xcolA.xcell0.qb)={vdd}
+ v(xcolB.xcell0.q)={vdd} v(xcolB.xcell0.qb)={0}
+ v(xcolA.xcell1.q)={0} v(xcolA.xcell1.qb)={vdd}
+ v(xcolB.xcell1.q)={vdd} v(xcolB.xcell1.qb)={0}
+ v(xcolA.xcell2.q)={0} v(xcolA.xcell2.qb)={vdd}
+ v(xcolB.xcell2.q)={vdd} v(xcolB.xcell2.qb)={0}
+ v(xcolA.xcell3.q)={0} v(xcolA.xcell3.qb)={vdd}
+ v(xcolB.xcell3.q)={vdd} v(xcolB.xcell3.qb)={0}
+ v(xcolA.xcell4.q)={0} v(xcolA.xcell4.qb)={vdd}
+ v(xcolB.xcell4.q)={vdd} v(xcolB.xcell4.qb)={0}
+ v(xcolA.xcell5.q)={0} v(xcolA.xcell5.qb)={vdd}
+ v(xcolB.xcell5.q)={vdd} v(xcolB.xcell5.qb)={0}
+ v(xcolA.xcell6.q)={0} v(xcolA.xcell6.qb)={vdd}
+ v(xcolB.xcell6.q)={vdd} v(xcolB.xcell6.qb)={0}
+ v(xcolA.xcell7.q)={0} v(xcolA.xcell7.qb)={vdd}
+ v(xcolB.xcell7.q)={vdd} v(xcolB.xcell7.qb)={0}
+ v(xcolA.xcell8.q)={0} v(xcolA.xcell8.qb)={vdd}
+ v(xcolB.xcell8.q)={vdd} v(xcolB.xcell8.qb)={0}
+ v(xcolA.xcell9.q)={0} v(xcolA.xcell9.qb)={vdd}
+ v(xcolB.xcell9.q)={vdd} v(xcolB.xcell9.qb)={0}
+ v(xcolA.xcell10.q)={0} v(xcolA.xcell10.qb)={vdd}
+ v(xcolB.xcell10.q)={vdd} v(xcolB.xcell10.qb)={0}
+ v(xcolA.xcell11.q)={0} v(xcolA.xcell11.qb)={vdd}
+ v(xcolB.xcell11.q)={vdd} v(xcolB.xcell11.qb)={0}
+ v(xcolA.xcell12.q)={0} v(xcolA.xcell12.qb)={vdd}
+ v(xcolB.xcell12.q)={vdd} v(xcolB.xcell12.qb)={0}
+ v(xcolA.xcell13.q)={0} v(xcolA.xcell13.qb)={vdd}
+ v(xcolB.xcell13.q)={vdd} v(xcolB.xcell13.qb)={0}
+ v(xcolA.xcell14.q)={0} v(xcolA.xcell14.qb)={vdd}
+ v(xcolB.xcell14.q)={vdd} v(xcolB.xcell14.qb)={0}
+ v(xcolA.xcell15.q)={vdd} v(xcolA.xcell15.qb)={0}
+ v(xcolB.xcell15.q)={0} v(xcolB.xcell15.qb)={vdd}
+ v(xcolA.xsense.qi)=0 v(xcolA.xsense.qib)={vdd} v(xcolB.xsense.qi)={vdd} v(xcolB.xsense.qib)=0
+ v(xsa_load0.qi)=0 v(xsa_load0.qib)={vdd}
+ v(xsa_load1.qi)=0 v(xsa_load1.qib)={vdd}
+ v(xsa_load2.qi)=0 v(xsa_load2.qib)={vdd}
+ v(xsa_load3.qi)=0 v(xsa_load3.qib)={vdd}
+ v(xsa_load4.qi)=0 v(xsa_load4.qib)={vdd}
+ v(xsa_load5.qi)=0 v(xsa_load5.qib)={vdd}
+ v(xsa_load6.qi)=0 v(xsa_load6.qib)={vdd}
+ v(xsa_load7.qi)=0 v(xsa_load7.qib)={vdd}
+ v(xsa_load8.qi)=0 v(xsa_load8.qib)={vdd}
+ v(xsa_load9.qi)=0 v(xsa_load9.qib)={vdd}
+ v(xsa_load10.qi)=0 v(xsa_load10.qib)={vdd}
+ v(xsa_load11.qi)=0 v(xsa_load11.qib)={vdd}
+ v(xsa_load12.qi)=0 v(xsa_load12.qib)={vdd}
+ v(xsa_load13.qi)=0 v(xsa_load13.qib)={vdd}

* precharge state of the control block and the replica
* With CLK low the control block holds precharge and the replica bitline is high,
* its only DC solution. Started from zero, the operating point needed gmin stepping
* at most corners, and at fs true gmin stepping (about 2,000 iterations); there,
* from these guesses, direct iteration converged in under 200. A nodeset only guides
* the first iterations, so the operating point is the same one.
.nodeset v(xctrl.ph)={vdd} v(pchb)=0 v(xwlend.doff)={vdd} v(xwlend.doffb)=0
.nodeset v(wloff)={vdd} v(xctrl.wloffb)=0
.nodeset v(xctrl.saeq)=0 v(xctrl.saeqb)={vdd} v(xctrl.saex)=0 v(xctrl.saexb)={vdd} v(sae)=0
.nodeset v(sae_raw)=0 v(xrep.rblr)={vdd} v(rwld)=0 v(rwlen)=0 v(wwlen)=0 v(rwl15)=0 v(wwl15)=0

* KLU: the default sparse solver took several times as many iterations to find the
* operating point, and more time for each.
.options klu

.control
save v(VDD) v(RWL15) v(QA) v(QB) v(RBLA) v(RBLB) v(SAE) v(VREF) v(SAE_RAW)
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata read_access.dat v(VDD) v(RWL15) v(QA) v(QB) v(RBLA) v(RBLB) v(SAE) v(VREF)
.endc
.end
