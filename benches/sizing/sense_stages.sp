Jervale sense amplifier stage delays from SAE, a read of 1 and a read of 0, with the read energy
* run_stages.sh prepends the corner and the amplifier's netlist (schematic or extracted)

Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}  $ the two amplifiers measured, on their own supply for the energy

* VREF as in the macro, with all 16 amplifiers on it
Vref vref_src 0 {0.8*vdd}
Rvref vref_src VREF 5k
Cvref VREF 0 130f

* a read of 1 leaves RBL at VDD; a read of 0 is held at 0.2 VDD, somewhat lower than in read_access at ss
Rrbl1 RBL1 VDD 1k
Crbl1 RBL1 0 20f
Vrbl0 rbl0_src 0 {0.2*vdd}
Rrbl0 rbl0_src RBL0 1k
Crbl0 RBL0 0 20f

* SAE from a real edge, SAE high for 10 ns
Vsae sae_src 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
Rsae sae_src SAE 200

* Q starts opposite to the bit read
Xread1 RBL1 VREF SAE Q1 VDDA 0 jervale_sense
Xread0 RBL0 VREF SAE Q0 VDDA 0 jervale_sense
Cq1 Q1 0 10f
Cq0 Q0 0 10f
.ic v(xread1.qi)=0 v(xread1.qib)={vdd} v(xread0.qi)={vdd} v(xread0.qib)=0

* the other 14 amplifiers on SAE and VREF, 7 reading each value
Xo1 RBL1 VREF SAE QO1 VDD 0 jervale_sense
Xo2 RBL1 VREF SAE QO2 VDD 0 jervale_sense
Xo3 RBL1 VREF SAE QO3 VDD 0 jervale_sense
Xo4 RBL1 VREF SAE QO4 VDD 0 jervale_sense
Xo5 RBL1 VREF SAE QO5 VDD 0 jervale_sense
Xo6 RBL1 VREF SAE QO6 VDD 0 jervale_sense
Xo7 RBL1 VREF SAE QO7 VDD 0 jervale_sense
Xz1 RBL0 VREF SAE QZ1 VDD 0 jervale_sense
Xz2 RBL0 VREF SAE QZ2 VDD 0 jervale_sense
Xz3 RBL0 VREF SAE QZ3 VDD 0 jervale_sense
Xz4 RBL0 VREF SAE QZ4 VDD 0 jervale_sense
Xz5 RBL0 VREF SAE QZ5 VDD 0 jervale_sense
Xz6 RBL0 VREF SAE QZ6 VDD 0 jervale_sense
Xz7 RBL0 VREF SAE QZ7 VDD 0 jervale_sense
CqO QO1 0 10f
CqZ QZ1 0 10f

.control
save v(VDD) v(SAE) v(xread0.dr) v(Q1) v(Q0) i(Vdda)
+ v(xread1.tail) v(xread1.dl) v(xread1.outl) v(xread0.tail) v(xread0.dl) v(xread0.outr) v(xread0.qib)
tran 5p 30n
let vdd_level = v(VDD)[0]
let half = 0.5*vdd_level
let low = 0.1*vdd_level
let high = 0.9*vdd_level
meas tran sae_half when v(SAE)=$&half rise=1
meas tran tail1 when v(xread1.tail)=$&half fall=1
meas tran dl1 when v(xread1.dl)=$&half fall=1
meas tran outl1 when v(xread1.outl)=$&half fall=1
meas tran outl1low when v(xread1.outl)=$&low fall=1
meas tran qhalf1 when v(Q1)=$&half rise=1
meas tran qvalid1 when v(Q1)=$&high rise=1
meas tran tail0 when v(xread0.tail)=$&half fall=1
meas tran dl0 when v(xread0.dr)=$&half fall=1
meas tran outr0 when v(xread0.outr)=$&half fall=1
meas tran qib0 when v(xread0.qib)=$&half rise=1
meas tran qhalf0 when v(Q0)=$&half fall=1
meas tran qvalid0 when v(Q0)=$&low fall=1
meas tran charge integ i(Vdda) from=1n to=21n
let read1_tail_ps = 1e12*(tail1 - sae_half)
let read1_dl_ps = 1e12*(dl1 - sae_half)
let read1_outl_ps = 1e12*(outl1 - sae_half)
let read1_outl_low_ps = 1e12*(outl1low - sae_half)
let read1_q_half_ps = 1e12*(qhalf1 - sae_half)
let read1_q_valid_ps = 1e12*(qvalid1 - sae_half)
let read0_tail_ps = 1e12*(tail0 - sae_half)
let read0_dr_ps = 1e12*(dl0 - sae_half)
let read0_outr_ps = 1e12*(outr0 - sae_half)
let read0_qib_ps = 1e12*(qib0 - sae_half)
let read0_q_half_ps = 1e12*(qhalf0 - sae_half)
let read0_q_valid_ps = 1e12*(qvalid0 - sae_half)
* one read of 1 and one of 0 through a whole SAE cycle, half of it a read
let read_energy_fj = -0.5e15*charge*vdd_level
echo "read1_tail_ps = $&read1_tail_ps"
echo "read1_dl_ps = $&read1_dl_ps"
echo "read1_outl_ps = $&read1_outl_ps"
echo "read1_outl_low_ps = $&read1_outl_low_ps"
echo "read1_q_half_ps = $&read1_q_half_ps"
echo "read1_q_valid_ps = $&read1_q_valid_ps"
echo "read0_tail_ps = $&read0_tail_ps"
echo "read0_dr_ps = $&read0_dr_ps"
echo "read0_outr_ps = $&read0_outr_ps"
echo "read0_qib_ps = $&read0_qib_ps"
echo "read0_q_half_ps = $&read0_q_half_ps"
echo "read0_q_valid_ps = $&read0_q_valid_ps"
echo "read_energy_fj = $&read_energy_fj"
.endc
.end
