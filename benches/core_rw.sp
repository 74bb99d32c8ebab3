Jervale array core, drawn: two words of opposite data written and read back through the core's own periphery

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_src 0 {0.8*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance
Cvref VREF 0 130f  $ the macro's VREF decoupling

* Four 10 ns cycles, each a 4 ns precharge phase and a 6 ns access phase: write 0x5A5A into
* word 3, write 0xA5A5 into word 12, read word 3, read word 12. The edges follow the control
* block: address, data, the data latch clocks and WDEN (the latched WE) settle in precharge,
* PCHB rises 0.3 ns into the access phase and the enables follow it, and PCHB and SAE fall
* together 0.3 ns into the next precharge.
* SAE comes 1.5 ns after RWLEN, later than the replica's SAE_RAW at every corner, so the
* reads do not rest on the replica's timing, which is measured apart.

* predecode: word 3 on PL3 and PH0, word 12 on PL0 and PH3
Vpl0 pl0_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd})
Rpl0 pl0_src PL0 1k
Vpl3 pl3_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 30.5n {vdd} 30.6n 0)
Rpl3 pl3_src PL3 1k
Vph0 ph0_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 30.5n {vdd} 30.6n 0)
Rph0 ph0_src PH0 1k
Vph3 ph3_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd})
Rph3 ph3_src PH3 1k
Rpl1 PL1 0 1k
Rpl2 PL2 0 1k
Rph1 PH1 0 1k
Rph2 PH2 0 1k

* data: bits set in 0x5A5A take da, the others db
Vda da_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
Vdb db_src 0 pwl(0 0 10.5n 0 10.6n {vdd})
Rd0 db_src D0 1k
Rd1 da_src D1 1k
Rd2 db_src D2 1k
Rd3 da_src D3 1k
Rd4 da_src D4 1k
Rd5 db_src D5 1k
Rd6 da_src D6 1k
Rd7 db_src D7 1k
Rd8 db_src D8 1k
Rd9 da_src D9 1k
Rd10 db_src D10 1k
Rd11 da_src D11 1k
Rd12 da_src D12 1k
Rd13 db_src D13 1k
Rd14 da_src D14 1k
Rd15 db_src D15 1k

* data latch clocks, open in the precharge phase of each write
Vpred pred_src 0 pwl(0 0 1n 0 1.1n {vdd} 4.1n {vdd} 4.2n 0 11n 0 11.1n {vdd} 14.1n {vdd} 14.2n 0)
Vpredb predb_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4.1n 0 4.2n {vdd} 11n {vdd} 11.1n 0 14.1n 0 14.2n {vdd})
Rpred pred_src PRED 1k
Rpredb predb_src PREDB 1k

* precharge ends 0.3 ns into each access phase and starts 0.3 ns into the next precharge
Vpchb pchb_src 0 pwl(0 0 4.3n 0 4.4n {vdd} 10.3n {vdd} 10.4n 0 14.3n 0 14.4n {vdd} 20.3n {vdd} 20.4n 0 24.3n 0 24.4n {vdd} 30.3n {vdd} 30.4n 0 34.3n 0 34.4n {vdd} 40.3n {vdd} 40.4n 0)
Rpchb pchb_src PCHB 1k

* writes: WDEN of both bytes follows the WE latch, open with the data latches in the precharge
* before the first write and again before the first read, and a 3.5 ns write wordline pulse
Vwden wden_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 21.2n {vdd} 21.3n 0)
Rwden0 wden_src WDEN0 1k
Rwden1 wden_src WDEN1 1k
Vwwlen wwlen_src 0 pwl(0 0 4.6n 0 4.7n {vdd} 8.1n {vdd} 8.2n 0 14.6n 0 14.7n {vdd} 18.1n {vdd} 18.2n 0)
Rwwlen wwlen_src WWLEN 1k

* reads: RWLEN and RWLD after PCHB, SAE 1.5 ns later, the enables off just after SAE
Vrwlen rwlen_src 0 pwl(0 0 24.5n 0 24.6n {vdd} 26.1n {vdd} 26.2n 0 34.5n 0 34.6n {vdd} 36.1n {vdd} 36.2n 0)
Rrwlen rwlen_src RWLEN 1k
Rrwld rwlen_src RWLD 1k
Vsae sae_src 0 pwl(0 0 26n 0 26.1n {vdd} 30.3n {vdd} 30.4n 0 36n 0 36.1n {vdd} 40.3n {vdd} 40.4n 0)
Rsae sae_src SAE 1k

Xcore PL0 PL1 PL2 PL3 PH0 PH1 PH2 PH3 WWLEN RWLEN RWLD PCHB SAE SAE_RAW
+ WDEN0 WDEN1 PRED PREDB
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VREF VDD 0 jervale_core

* each Q drives 10 fF, SAE_RAW the control block's SAE latch
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f
Cq8 Q8 0 10f
Cq9 Q9 0 10f
Cq10 Q10 0 10f
Cq11 Q11 0 10f
Cq12 Q12 0 10f
Cq13 Q13 0 10f
Cq14 Q14 0 10f
Cq15 Q15 0 10f
Csae_raw SAE_RAW 0 5f

* both words start with the inverse of what is written into them
.ic v(xcore.xcol0.xcell3.q)={vdd} v(xcore.xcol0.xcell3.qb)=0
+ v(xcore.xcol1.xcell3.q)=0 v(xcore.xcol1.xcell3.qb)={vdd}
+ v(xcore.xcol2.xcell3.q)={vdd} v(xcore.xcol2.xcell3.qb)=0
+ v(xcore.xcol3.xcell3.q)=0 v(xcore.xcol3.xcell3.qb)={vdd}
+ v(xcore.xcol4.xcell3.q)=0 v(xcore.xcol4.xcell3.qb)={vdd}
+ v(xcore.xcol5.xcell3.q)={vdd} v(xcore.xcol5.xcell3.qb)=0
+ v(xcore.xcol6.xcell3.q)=0 v(xcore.xcol6.xcell3.qb)={vdd}
+ v(xcore.xcol7.xcell3.q)={vdd} v(xcore.xcol7.xcell3.qb)=0
+ v(xcore.xcol8.xcell3.q)={vdd} v(xcore.xcol8.xcell3.qb)=0
+ v(xcore.xcol9.xcell3.q)=0 v(xcore.xcol9.xcell3.qb)={vdd}
+ v(xcore.xcol10.xcell3.q)={vdd} v(xcore.xcol10.xcell3.qb)=0
+ v(xcore.xcol11.xcell3.q)=0 v(xcore.xcol11.xcell3.qb)={vdd}
+ v(xcore.xcol12.xcell3.q)=0 v(xcore.xcol12.xcell3.qb)={vdd}
+ v(xcore.xcol13.xcell3.q)={vdd} v(xcore.xcol13.xcell3.qb)=0
+ v(xcore.xcol14.xcell3.q)=0 v(xcore.xcol14.xcell3.qb)={vdd}
+ v(xcore.xcol15.xcell3.q)={vdd} v(xcore.xcol15.xcell3.qb)=0
+ v(xcore.xcol0.xcell12.q)=0 v(xcore.xcol0.xcell12.qb)={vdd}
+ v(xcore.xcol1.xcell12.q)={vdd} v(xcore.xcol1.xcell12.qb)=0
+ v(xcore.xcol2.xcell12.q)=0 v(xcore.xcol2.xcell12.qb)={vdd}
+ v(xcore.xcol3.xcell12.q)={vdd} v(xcore.xcol3.xcell12.qb)=0
+ v(xcore.xcol4.xcell12.q)={vdd} v(xcore.xcol4.xcell12.qb)=0
+ v(xcore.xcol5.xcell12.q)=0 v(xcore.xcol5.xcell12.qb)={vdd}
+ v(xcore.xcol6.xcell12.q)={vdd} v(xcore.xcol6.xcell12.qb)=0
+ v(xcore.xcol7.xcell12.q)=0 v(xcore.xcol7.xcell12.qb)={vdd}
+ v(xcore.xcol8.xcell12.q)=0 v(xcore.xcol8.xcell12.qb)={vdd}
+ v(xcore.xcol9.xcell12.q)={vdd} v(xcore.xcol9.xcell12.qb)=0
+ v(xcore.xcol10.xcell12.q)=0 v(xcore.xcol10.xcell12.qb)={vdd}
+ v(xcore.xcol11.xcell12.q)={vdd} v(xcore.xcol11.xcell12.qb)=0
+ v(xcore.xcol12.xcell12.q)={vdd} v(xcore.xcol12.xcell12.qb)=0
+ v(xcore.xcol13.xcell12.q)=0 v(xcore.xcol13.xcell12.qb)={vdd}
+ v(xcore.xcol14.xcell12.q)={vdd} v(xcore.xcol14.xcell12.qb)=0
+ v(xcore.xcol15.xcell12.q)=0 v(xcore.xcol15.xcell12.qb)={vdd}

* KLU, because the flat extraction of the whole core is a large sparse matrix
.options klu

.control
save v(VDD) v(SAE_RAW) v(RWLD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
tran 50p 42n
let vdd_level = v(VDD)[0]
let half = 0.5*vdd_level
let bits_ok = 0
meas tran q0_first find v(Q0) at=35.9n
meas tran q0_second find v(Q0) at=41.9n
let bits_ok = bits_ok + (q0_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q0_second gt 0.9*vdd_level)
meas tran q1_first find v(Q1) at=35.9n
meas tran q1_second find v(Q1) at=41.9n
let bits_ok = bits_ok + (q1_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q1_second lt 0.1*vdd_level)
meas tran q2_first find v(Q2) at=35.9n
meas tran q2_second find v(Q2) at=41.9n
let bits_ok = bits_ok + (q2_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q2_second gt 0.9*vdd_level)
meas tran q3_first find v(Q3) at=35.9n
meas tran q3_second find v(Q3) at=41.9n
let bits_ok = bits_ok + (q3_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q3_second lt 0.1*vdd_level)
meas tran q4_first find v(Q4) at=35.9n
meas tran q4_second find v(Q4) at=41.9n
let bits_ok = bits_ok + (q4_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q4_second lt 0.1*vdd_level)
meas tran q5_first find v(Q5) at=35.9n
meas tran q5_second find v(Q5) at=41.9n
let bits_ok = bits_ok + (q5_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q5_second gt 0.9*vdd_level)
meas tran q6_first find v(Q6) at=35.9n
meas tran q6_second find v(Q6) at=41.9n
let bits_ok = bits_ok + (q6_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q6_second lt 0.1*vdd_level)
meas tran q7_first find v(Q7) at=35.9n
meas tran q7_second find v(Q7) at=41.9n
let bits_ok = bits_ok + (q7_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q7_second gt 0.9*vdd_level)
meas tran q8_first find v(Q8) at=35.9n
meas tran q8_second find v(Q8) at=41.9n
let bits_ok = bits_ok + (q8_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q8_second gt 0.9*vdd_level)
meas tran q9_first find v(Q9) at=35.9n
meas tran q9_second find v(Q9) at=41.9n
let bits_ok = bits_ok + (q9_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q9_second lt 0.1*vdd_level)
meas tran q10_first find v(Q10) at=35.9n
meas tran q10_second find v(Q10) at=41.9n
let bits_ok = bits_ok + (q10_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q10_second gt 0.9*vdd_level)
meas tran q11_first find v(Q11) at=35.9n
meas tran q11_second find v(Q11) at=41.9n
let bits_ok = bits_ok + (q11_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q11_second lt 0.1*vdd_level)
meas tran q12_first find v(Q12) at=35.9n
meas tran q12_second find v(Q12) at=41.9n
let bits_ok = bits_ok + (q12_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q12_second lt 0.1*vdd_level)
meas tran q13_first find v(Q13) at=35.9n
meas tran q13_second find v(Q13) at=41.9n
let bits_ok = bits_ok + (q13_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q13_second gt 0.9*vdd_level)
meas tran q14_first find v(Q14) at=35.9n
meas tran q14_second find v(Q14) at=41.9n
let bits_ok = bits_ok + (q14_first gt 0.9*vdd_level)
let bits_ok = bits_ok + (q14_second lt 0.1*vdd_level)
meas tran q15_first find v(Q15) at=35.9n
meas tran q15_second find v(Q15) at=41.9n
let bits_ok = bits_ok + (q15_first lt 0.1*vdd_level)
let bits_ok = bits_ok + (q15_second gt 0.9*vdd_level)
meas tran t_rwld1 when v(RWLD)=$&half rise=1
meas tran t_sae_raw1 when v(SAE_RAW)=$&half rise=1
meas tran t_rwld2 when v(RWLD)=$&half rise=2
meas tran t_sae_raw2 when v(SAE_RAW)=$&half rise=2
let t_rwld_sae_raw_ns = 1e9*max(t_sae_raw1 - t_rwld1, t_sae_raw2 - t_rwld2)
echo "bits_ok = $&bits_ok"
echo "t_rwld_sae_raw_ns = $&t_rwld_sae_raw_ns"
.endc
.end
