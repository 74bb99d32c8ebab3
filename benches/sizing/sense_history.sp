Jervale sense amplifier trip point after a read of 0 and after a read of 1
.include ../../cells/jervale_sense.spice

* The corner comes from run_history.sh, which prepends .lib, .temp, vdd and dv.
Vdd VDD 0 {vdd}
Vref vref_src 0 {0.8*vdd}
Rvref vref_src VREF 10k
Cvref VREF 0 130f

* first cycle reads 0 on one copy and 1 on the other, the second sits dv above VREF
Vrbl0 rbl0_src 0 pwl(0 0.3 8n 0.3 9n {0.8*vdd+dv})
Rrbl0 rbl0_src RBL0 1k
Crbl0 RBL0 0 20f  $ column load: 10 fF wire and 17 cell drains
Vrbl1 rbl1_src 0 pwl(0 {vdd} 8n {vdd} 9n {0.8*vdd+dv})
Rrbl1 rbl1_src RBL1 1k
Crbl1 RBL1 0 20f  $ column load: 10 fF wire and 17 cell drains

* two SAE cycles through a real edge
Vsae sae_src 0 pulse(0 {vdd} 2n 100p 100p 5n 10n)
Rsae sae_src SAE 1k

Xafter0 RBL0 VREF SAE Q0 VDD 0 jervale_sense
Xafter1 RBL1 VREF SAE Q1 VDD 0 jervale_sense
Cq0 Q0 0 10f
Cq1 Q1 0 10f

.control
save v(xafter0.outl) v(xafter0.outr) v(xafter1.outl) v(xafter1.outr)
tran 10p 16n
let n = length(time) - 1
let after0 = v(xafter0.outr)[n] - v(xafter0.outl)[n]
let after1 = v(xafter1.outr)[n] - v(xafter1.outl)[n]
echo "split_after0 = $&after0"
echo "split_after1 = $&after1"
.endc
.end
