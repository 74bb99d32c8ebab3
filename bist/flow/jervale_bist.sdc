# jervale_bist at 50 MHz, with the macro outside at its ports
current_design jervale_bist

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on-chip variation, both directions
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Macro timing at its pins. The macro has no Liberty, so its setup, hold and
# CLK-to-Q are entered here by hand. The macro takes CLK straight from the
# clock source, so these are against the ideal clock at the clk port.
#
# Setup and hold of WE, A and D at CLK rising, the worst of the five corners
# from characterise/setup_hold.py --corners ss,tt,ff,sf,fs --steps 8 on the
# schematic periphery (characterise/results/setup_hold.json, 2026-12-25).
# Setup is worst at ss; hold is negative at every corner, and the largest
# value is taken.
# From before the data latches moved into the write columns: WE's setup fails a write after a read.
set macro_setup_ns(we) 1.731
set macro_setup_ns(a) 0.178
set macro_setup_ns(d) 0.207
set macro_hold_ns(we) -0.034
set macro_hold_ns(a) -0.033
set macro_hold_ns(d) -0.052

# CLK-to-Q from signoff sim signoff/jervale.toml model_check (2026-12-25) at the
# temperature ends of the slow and fast corners: Q is valid 4.194 ns after CLK
# at ss, 105 C (--corner ss --at temp=105), and first changes 1.630 ns after CLK
# at ff, -40 C (--corner ff --at temp=-40).
set macro_q_valid_max_ns 4.194
set macro_q_change_min_ns 1.630

foreach {pin ports} {we we a a[*] d d[*]} {
    set_output_delay -clock clk -max $macro_setup_ns($pin) [get_ports $ports]
    set_output_delay -clock clk -min [expr {-$macro_hold_ns($pin)}] [get_ports $ports]
}
set_load 0.01 [get_ports {we a[*] d[*]}]

set_input_delay -clock clk -max $macro_q_valid_max_ns [get_ports {q[*]}]
set_input_delay -clock clk -min $macro_q_change_min_ns [get_ports {q[*]}]
set_input_transition 0.3 [get_ports {q[*]}]

# System side: start, reset and the status flags, 20 % of the period
set system_inputs [get_ports {start rst_n}]
set_input_delay -clock clk [expr {0.2 * $period}] $system_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $system_inputs

set system_outputs [get_ports {busy done fail fail_addr[*] fail_bit[*] fail_checkerboard}]
set_output_delay -clock clk [expr {0.2 * $period}] $system_outputs
set_load 0.01 $system_outputs
