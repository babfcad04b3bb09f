# Encoder constraints

create_clock -name CKE -period 20 [get_ports CKE]
set_clock_transition 0.15 [get_clocks CKE]
set_clock_uncertainty -setup 0.2 [get_clocks CKE]
set_clock_uncertainty -hold 0.05 [get_clocks CKE]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set thermometer [get_ports {T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15}]
set outputs [get_ports {D0 D1 D2 D3 READY}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CKE]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $thermometer
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports PD]
set_load 0.0025 $outputs

# thermometer inputs
# T settles 2 to 8.5 ns after the CLK edge. The clkgen block bench gives the strobe 2.64 ns (ff) to 4.74 ns (ss)
# after CLK, and the latch block bench adds 0.56 ns (ff) to 1.64 ns (ss) of decision. We take the plan's budgets
# of 2 to 5.5 ns and at most 3 ns instead. CKE lags CLK by about 0.26 ns, and we take that off the minimum only,
# which errs on the safe side of both checks.
set_input_delay -clock CKE -max 8.5 $thermometer
set_input_delay -clock CKE -min 1.74 $thermometer

# power-down
# PD clears every register asynchronously and is not timed against CKE. A release close to a CKE edge can only
# upset code_q for one cycle while READY is low. The counter keeps its cleared value until the synchroniser lets go.
set_false_path -from [get_ports PD]

# outputs
# D and READY each drive one inv_1 of the loop's logic, which samples them on the next CLK edge. We leave half
# the period to that logic.
set_output_delay -clock CKE -max 10 $outputs
set_output_delay -clock CKE -min 0 $outputs

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
