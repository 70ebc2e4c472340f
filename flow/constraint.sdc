# ninvref_trimreg: core clock at 50 MHz, port delays a fifth of the period
current_design ninvref_trimreg

set clock_period 20.0
set port_share 0.2

create_clock -name core_clock -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks core_clock]

set_input_delay [expr {$clock_period * $port_share}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $port_share}] -clock core_clock [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
