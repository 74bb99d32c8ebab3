Jervale macro, supply power for alternating reads and writes at 50 MHz
.include ../cells/jervale_core.spice
.include ../cells/jervale_macro.spice
.include macro_power_stimulus.inc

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

* No interpolation here, because the average must see every current spike.
.options klu
.tran 0.5n 331n

* The first two cycles settle the cells, so the average runs over the last 14
* (seven reads and seven writes), from CLK rising to CLK rising.
.control
save i(vdd) v(vdd)
run
meas tran supply_avg avg i(vdd) from=50n to=330n
meas tran supply_v avg v(vdd) from=50n to=330n
let power_uw = -supply_avg*supply_v*1e6
echo "power_uw = $&power_uw"
.endc
.end
