Jervale macro, checkerboard march in 64 cycles
.include ../cells/jervale_core.spice
.include ../cells/jervale_macro.spice
.include macro_rw_stimulus.inc

* supply and reference
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance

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

* KLU and a 0.5 ns step ceiling keep the 64 cycles near a quarter hour of CPU;
* Q is sampled from interpolated output, where it is flat.
.options interp klu
.tran 0.5n 1291n

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata macro_rw.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
