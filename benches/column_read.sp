Jervale column alone, a 1 and a 0 read through its own precharge and sense amplifier

* supply and reference
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
* the pin table's largest VREF source impedance
.param vref_source_ohms=5k
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF {vref_source_ohms}
Cvref VREF 0 130f

* one read of row 15: precharge ends at 1 ns, RWL15 rises at 1.2 ns, SAE 1.5 ns later,
* and Q is taken at 9.9 ns, inside the 10 ns high phase of the 50 MHz clock
* SAE comes late from a source here, because the replica that times it in the
* macro is not part of this block.
Vpchb pchb_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rpchb pchb_src PCHB 1k
Vrwl rwl_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
Rrwl rwl_src RWL15 1k
Vsae sae_src 0 pwl(0 0 2.7n 0 2.8n {vdd})
Rsae sae_src SAE 1k
Crwl RWL15 0 11.2f  $ wire estimate: 14 more cells of 4 um at 0.2 fF/um

* idle rows and write bitlines
Rrow_off ROWOFF 0 1k
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k

* column A reads a 1 and column B a 0, each row 15 opposite to the rest of its column
XcolA ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF RWL15
+ WBL WBLB RBLA PCHB SAE VREF QA VDD 0 jervale_column
XcolB ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF RWL15
+ WBL WBLB RBLB PCHB SAE VREF QB VDD 0 jervale_column
CqA QA 0 10f
CqB QB 0 10f

.ic v(xcola.xcell15.q)={vdd} v(xcola.xcell15.qb)=0 v(xcolb.xcell15.q)=0 v(xcolb.xcell15.qb)={vdd}
+ v(xcola.xsense.qi)=0 v(xcolb.xsense.qi)={vdd}

.control
save v(VDD) v(QA) v(QB) v(RBLA) v(RBLB) v(VREF) v(SAE)
tran 10p 10n
let vdd_level = v(VDD)[0]
let half = 0.5*vdd_level
meas tran qa_end find v(QA) at=9.9n
meas tran qb_end find v(QB) at=9.9n
meas tran rbla_sae find v(RBLA) when v(SAE)=$&half rise=1
meas tran rblb_sae find v(RBLB) when v(SAE)=$&half rise=1
meas tran vref_sae find v(VREF) when v(SAE)=$&half rise=1
let bits_ok = (qa_end gt 0.9*vdd_level) + (qb_end lt 0.1*vdd_level)
let read1_margin_mv = 1000*(rbla_sae - vref_sae)
let read0_margin_mv = 1000*(vref_sae - rblb_sae)
echo "bits_ok = $&bits_ok"
echo "read1_margin_mv = $&read1_margin_mv"
echo "read0_margin_mv = $&read0_margin_mv"
.endc
.end
