Jervale macro, opposite data written and read back at a shortened clock period
.include ../cells/jervale_core.spice
.include ../cells/jervale_macro.spice

* supply and reference
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance

* clock period in ns, set by the search with --at; first rising edge at 10 ns
.param per=20
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n {(per/2-0.1)*1n} {per*1n})
Rclk clk_src CLK 1000

* Eight cycles, inputs launched 0.3 ns after each CLK rising: write P (0xA5C3) to word 0
* and its inverse to word 15, read both, write the inverses, read both again.
* Every write flips the word's cells and every read flips all 16 outputs.
Vwe we_src 0 PWL(0 {vdd} {(10.3+1*per)*1n} {vdd} {(10.4+1*per)*1n} {0} {(10.3+3*per)*1n} {0} {(10.4+3*per)*1n} {vdd} {(10.3+5*per)*1n} {vdd} {(10.4+5*per)*1n} {0})
Va a_src 0 PWL(0 {0} {(10.3+0*per)*1n} {0} {(10.4+0*per)*1n} {vdd} {(10.3+1*per)*1n} {vdd} {(10.4+1*per)*1n} {0} {(10.3+2*per)*1n} {0} {(10.4+2*per)*1n} {vdd} {(10.3+3*per)*1n} {vdd} {(10.4+3*per)*1n} {0} {(10.3+4*per)*1n} {0} {(10.4+4*per)*1n} {vdd} {(10.3+5*per)*1n} {vdd} {(10.4+5*per)*1n} {0} {(10.3+6*per)*1n} {0} {(10.4+6*per)*1n} {vdd})
Vds ds_src 0 PWL(0 {vdd} {(10.3+0*per)*1n} {vdd} {(10.4+0*per)*1n} {0} {(10.3+4*per)*1n} {0} {(10.4+4*per)*1n} {vdd})
Vdn dn_src 0 PWL(0 {0} {(10.3+0*per)*1n} {0} {(10.4+0*per)*1n} {vdd} {(10.3+4*per)*1n} {vdd} {(10.4+4*per)*1n} {0})
Rwe we_src WE 1000
Ra0 a_src A0 1000
Ra1 a_src A1 1000
Ra2 a_src A2 1000
Ra3 a_src A3 1000
Rd0 ds_src D0 1000
Rd1 ds_src D1 1000
Rd2 dn_src D2 1000
Rd3 dn_src D3 1000
Rd4 dn_src D4 1000
Rd5 dn_src D5 1000
Rd6 ds_src D6 1000
Rd7 ds_src D7 1000
Rd8 ds_src D8 1000
Rd9 dn_src D9 1000
Rd10 ds_src D10 1000
Rd11 dn_src D11 1000
Rd12 dn_src D12 1000
Rd13 ds_src D13 1000
Rd14 dn_src D14 1000
Rd15 ds_src D15 1000

Xmacro CLK WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VREF VDD 0 jervale_macro

* output loads, one gate and a short wire each
C0 Q0 0 10f
C1 Q1 0 10f
C2 Q2 0 10f
C3 Q3 0 10f
C4 Q4 0 10f
C5 Q5 0 10f
C6 Q6 0 10f
C7 Q7 0 10f
C8 Q8 0 10f
C9 Q9 0 10f
C10 Q10 0 10f
C11 Q11 0 10f
C12 Q12 0 10f
C13 Q13 0 10f
C14 Q14 0 10f
C15 Q15 0 10f

.options interp klu
.tran 0.05n {(10.2+8*per)*1n}

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata macro_fmax.dat v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
